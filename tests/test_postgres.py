# Optuna studies shared through PostgreSQL

import os
import subprocess
import sys
import time
from pathlib import Path
from urllib.parse import parse_qs, urlsplit

import optuna
import pytest
import sqlalchemy.exc

from postgres import closed_parents, database_url, free_port, postgres_url  # noqa: F401

CASES = Path(__file__).resolve().parent / "cases"
WORKER = CASES / "study_worker.py"
WORKERS = {"worker_a": 11, "worker_b": 12}
TRIALS = 15
WORKER_TIMEOUT_S = 300
SEED = 7

# A refused connection on a Unix socket must fail at once, not after a connect timeout
NO_SERVER_LIMIT_S = 10


def test_two_workers_share_a_study(postgres_url):
    name = "shared"
    sampler = optuna.samplers.TPESampler(seed=SEED)
    study = optuna.create_study(storage=postgres_url, study_name=name, load_if_exists=True, sampler=sampler)
    assert len(study.trials) == 0
    print(f"created study {name} on {postgres_url}", flush=True)

    # Start both workers at once
    running = {}
    try:
        for worker, seed in WORKERS.items():
            running[worker] = subprocess.Popen([sys.executable, WORKER, postgres_url, name, worker, str(seed),
                                                str(TRIALS)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                               text=True)
        print(f"started {', '.join(running)} with {TRIALS} trials each", flush=True)

        # Wait for both
        outputs = {}
        for worker, process in running.items():
            outputs[worker], _ = process.communicate(timeout=WORKER_TIMEOUT_S)
            print(outputs[worker].strip(), flush=True)
            assert process.returncode == 0, f"{worker} exited with {process.returncode}:\n{outputs[worker]}"
    finally:
        for process in running.values():
            if process.poll() is None:
                process.kill()
                process.wait()

    # Count the trials of each worker
    trials = optuna.load_study(study_name=name, storage=postgres_url).get_trials(deepcopy=False)
    assert len(trials) == TRIALS * len(WORKERS)
    assert sorted(trial.number for trial in trials) == list(range(TRIALS * len(WORKERS)))
    assert all(trial.state == optuna.trial.TrialState.COMPLETE for trial in trials)
    for worker in WORKERS:
        numbers = [trial.number for trial in trials if trial.user_attrs.get("worker") == worker]
        print(f"{worker}: trials {numbers}", flush=True)
        assert len(numbers) == TRIALS, f"{worker} has {len(numbers)} trials in the study, not {TRIALS}"
    assert len(optuna.get_all_study_summaries(storage=postgres_url)) == 1


def test_no_server_fails_fast(tmp_path):
    socket_folder = tmp_path / "socket"
    socket_folder.mkdir()
    url = database_url(socket_folder, free_port())
    print(f"opening {url} with no server behind it", flush=True)

    # Open a storage that has no server
    started = time.monotonic()
    with pytest.raises(sqlalchemy.exc.OperationalError) as caught:
        optuna.create_study(storage=url, study_name="none", load_if_exists=True)
    elapsed = time.monotonic() - started
    message = str(caught.value.orig).strip().splitlines()[0]
    print(f"failed in {elapsed:.2f} s: {message}", flush=True)
    assert str(socket_folder) in message
    assert elapsed < NO_SERVER_LIMIT_S


def test_server_folder_outside_pytest_base(postgres_url, tmp_path_factory):
    # Another pytest session resets pytest's base folder to mode 0700, so the server must not live there
    socket_folder = Path(parse_qs(urlsplit(postgres_url).query)["host"][0])
    base = tmp_path_factory.getbasetemp().resolve()
    print(f"server socket in {socket_folder}, pytest's base folder {base}", flush=True)
    assert socket_folder.is_dir()
    assert base not in socket_folder.resolve().parents


def test_closed_parent_is_named(tmp_path):
    # A user other than the owner can't enter a folder of mode 0700, and can enter one of 0711
    other = os.geteuid() + 1
    closed = tmp_path / "closed"
    inner = closed / "inner"
    inner.mkdir(parents=True)
    closed.chmod(0o700)
    print(f"uid {other}, closed parents {closed_parents(inner, other)}", flush=True)
    assert closed in closed_parents(inner, other)
    closed.chmod(0o711)
    assert closed not in closed_parents(inner, other)
    assert closed_parents(inner, os.geteuid()) == []
