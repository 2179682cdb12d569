# Comparison of the TPE and random samplers

import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_script():
    spec = importlib.util.spec_from_file_location("compare", ROOT / "studies" / "search_vs_random" / "compare.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


COMPARE = load_script()
HEADER = ("trial", "state", "feasible", "pce", "pce_at", "vds_peak", "vds_peak_at", "failure")


def trial(number, state, feasible=False, pce="", vds=""):
    return {"trial": number, "state": state, "feasible": feasible, "pce": pce, "pce_at": "ff/0/10000.0" if pce else "",
            "vds_peak": vds, "vds_peak_at": "ss/3/100000.0" if vds else "", "failure": ""}


def write(folder, name, rows):
    place = folder / name
    place.mkdir(parents=True)
    with (place / "trials.csv").open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=HEADER)
        writer.writeheader()
        writer.writerows(rows)
    return place / "trials.csv"


# Trial 0 is the shared start, feasible and better than any drawn trial, and left out of every figure
START = trial(0, "COMPLETE", True, 19.0, 1.4)
TPE = [START, trial(1, "COMPLETE", False, 14.0, 1.6), trial(2, "PRUNED"), trial(3, "FAIL"),
       trial(4, "COMPLETE", True, 16.0, 1.4), trial(5, "COMPLETE", True, 17.5, 1.45)]
RANDOM = [START, trial(1, "COMPLETE", False, 15.5, 1.7), trial(2, "COMPLETE", True, 16.0, 1.3),
          trial(3, "COMPLETE", False, 12.0, 1.2), trial(4, "PRUNED"), trial(5, "COMPLETE", False, 13.0, 1.4)]


@pytest.fixture
def studies(tmp_path):
    write(tmp_path, "tpe_1", TPE)
    write(tmp_path, "random_1", RANDOM)
    return tmp_path


def test_figures_against_hand_calculation(studies):
    # Ten bench points a trial, trial 0 left out. TPE: trials 1, 3 and 4 run, so 30 runs to its first
    # feasible trial 4, best 17.5 %. Random: trial 2 is feasible after 20 runs, and trial 1 meets every
    # row but vds_peak after 10. Ratios of TPE over random: 30 / 20 = 1.5 runs, 17.5 / 16.0 = 1.09 PCE.
    found = COMPARE.gather(studies, ROOT / "signoff" / "dickson2.limits.toml", ["vds_peak"])
    tpe, random = found
    assert (tpe.sampler, tpe.runs, tpe.completed, tpe.failed, tpe.screened) == ("tpe", 40, 3, 1, 1)
    assert (tpe.first_feasible, tpe.runs_to_feasible, tpe.best_feasible_pce) == (4, 30, 17.5)
    assert (tpe.first_near, tpe.runs_to_near, tpe.best_near_pce) == (4, 30, 17.5)
    assert (random.first_feasible, random.runs_to_feasible, random.best_feasible_pce) == (2, 20, 16.0)
    assert (random.first_near, random.runs_to_near, random.best_near_pce) == (1, 10, 16.0)
    lines = COMPARE.summary_lines(found, ["vds_peak"])
    print("\n".join(lines))
    assert "Ratio of the medians, TPE over random: runs 1.50, best PCE 1.09" in lines
    assert "Ratio of the medians, TPE over random: runs 3.00, best PCE 1.09" in lines


@pytest.mark.parametrize("order", [(17.5, 16.2), (16.2, 17.5)])
def test_best_and_first_in_both_orders(tmp_path, order):
    rows = [START, trial(1, "COMPLETE", True, order[0], 1.4), trial(2, "COMPLETE", True, order[1], 1.4),
            *(trial(number, "PRUNED") for number in (3, 4, 5))]
    write(tmp_path, "tpe_1", list(reversed(rows)))
    write(tmp_path, "random_1", RANDOM)
    tpe, _ = COMPARE.gather(tmp_path, ROOT / "signoff" / "dickson2.limits.toml", [])
    assert (tpe.best_feasible_pce, tpe.first_feasible, tpe.runs_to_feasible) == (17.5, 1, 10)


def test_medians_over_seeds(tmp_path):
    for seed, first in ((1, 1), (2, 3), (3, 5)):
        rows = [START, *(trial(number, "COMPLETE", number >= first, 16.0 + number, 1.4) for number in range(1, 6))]
        write(tmp_path, f"tpe_{seed}", rows)
    write(tmp_path, "random_1", RANDOM)
    found = COMPARE.gather(tmp_path, ROOT / "signoff" / "dickson2.limits.toml", [])
    lines = COMPARE.summary_lines(found, [])
    print("\n".join(lines))
    assert "| tpe | 3 | 3 | 30 (10 to 50) | 21.00 % (21.00 to 21.00 %) |" in lines


def test_points_of_a_short_study(studies):
    # Five points a trial: 15 runs to TPE's first feasible trial 4 and 10 to random's trial 2
    tpe, random = COMPARE.gather(studies, ROOT / "signoff" / "dickson2.limits.toml", [], None, 5)
    assert (tpe.runs, tpe.runs_to_feasible, random.runs_to_feasible) == (20, 15, 10)


def test_first_trials_only(studies):
    tpe, random = COMPARE.gather(studies, ROOT / "signoff" / "dickson2.limits.toml", [], 4)
    assert (tpe.trials, tpe.first_feasible, random.first_feasible, random.best_feasible_pce) == (4, None, 2, 16.0)
    with pytest.raises(COMPARE.CompareError, match="6 trials, fewer than the 7 compared"):
        COMPARE.gather(studies, ROOT / "signoff" / "dickson2.limits.toml", [], 7)


def test_command_line(studies, tmp_path, capsys):
    table = tmp_path / "out" / "runs.csv"
    assert COMPARE.main([str(studies), "--except", "vds_peak", "--csv", str(table)]) == 0
    print(capsys.readouterr().out)
    with table.open() as stream:
        rows = list(csv.DictReader(stream))
    assert [(row["sampler"], row["runs_to_feasible"]) for row in rows] == [("tpe", "30"), ("random", "20")]


@pytest.mark.parametrize("case, words", [
    ("missing folder", "no such folder"),
    ("no studies", "no study folder"),
    ("one sampler", "needs both samplers"),
    ("unequal trials", "needs both samplers at one trial count"),
    ("empty table", "no trials"),
    ("no table", "no such table"),
    ("garbled pce", "not a number"),
    ("running trial", "not finished"),
    ("unknown row", "has no row nothing"),
    ("no trials", "--trials must be 1 or more"),
    ("no points", "--points must be 1 or more"),
])
def test_bad_input_fails(tmp_path, capsys, case, words):
    folder = tmp_path / "studies"
    folder.mkdir()
    arguments = [str(folder)]
    if case == "missing folder":
        arguments = [str(tmp_path / "absent")]
    elif case == "one sampler":
        write(folder, "tpe_1", TPE)
    elif case == "unequal trials":
        write(folder, "tpe_1", TPE)
        write(folder, "random_1", RANDOM[:3])
    elif case == "empty table":
        write(folder, "tpe_1", [])
    elif case == "no table":
        (folder / "tpe_1").mkdir()
    elif case == "garbled pce":
        write(folder, "tpe_1", [START, trial(1, "COMPLETE", True, "lots", 1.4)])
    elif case == "running trial":
        write(folder, "tpe_1", [START, trial(1, "RUNNING")])
    elif case == "unknown row":
        write(folder, "tpe_1", TPE)
        write(folder, "random_1", RANDOM)
        arguments += ["--except", "nothing"]
    elif case == "no trials":
        arguments += ["--trials", "0"]
    elif case == "no points":
        arguments += ["--points", "0"]
    if case not in ("one sampler", "unequal trials", "unknown row", "missing folder", "no studies"):
        write(folder, "random_1", RANDOM)
    code = COMPARE.main(arguments)
    error = capsys.readouterr().err.strip()
    print(f"{case}: exit {code}, {error}")
    assert code == 1 and words in error and "Traceback" not in error
