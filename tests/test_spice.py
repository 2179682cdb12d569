# ngspice runner

import math
from pathlib import Path

import pytest

from allstagesizer.spice import NgspiceError, Run, run_deck, run_decks, with_lines, with_params

# RC low-pass from a 1 V step: tau = 1 kOhm * 1 nF = 1 us
RC_DECK = """* rc step
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1n
.tran 10n 5u
.control
run
write rc.raw v(out) v(in)
echo threads = $num_threads
echo done = 1
.endc
.end
"""


def written(folder, text, name="deck.sp"):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(text)
    return deck


def test_vectors_against_hand_calculation(tmp_path):
    run = run_deck(written(tmp_path, RC_DECK)).check()
    vectors = run.vectors("rc.raw", ["time", "v(out)"])
    time, out = vectors["time"], vectors["v(out)"]

    # Vout = 1 - exp(-(t - 1 ns)/tau) after the 1 ns ramp, read at the point nearest 2 us
    index = min(range(len(time)), key=lambda point: abs(time[point] - 2e-6))
    hand = 1 - math.exp(-(time[index] - 0.5e-9) / 1e-6)
    print(f"v(out) at {time[index] * 1e6:.4f} us: ngspice {out[index]:.6f} V, hand {hand:.6f} V")
    assert out[index] == pytest.approx(hand, rel=2e-3)
    assert "done = 1" in run.log


def test_one_thread(tmp_path):
    run = run_deck(written(tmp_path, RC_DECK)).check()
    assert "threads = 1" in run.log


def test_error_line_fails_the_check(tmp_path):
    deck = written(tmp_path, RC_DECK.replace("echo done = 1", "let bad = v(nowhere)"))
    run = run_deck(deck)
    print(f"errors: {run.errors}")
    assert run.errors
    with pytest.raises(NgspiceError, match=str(deck)):
        run.check()


@pytest.mark.parametrize("line, failed", [
    ("Warning: The needed element doesn't exist in the matrix, but KLU mode cannot create a new element.", True),
    ("Error: RHS \"v(nowhere)\" invalid", True),
    ("  ERROR: fatal error in ngspice, exit(1)", True),
    ("Warning: singular matrix:  check node n1", False),
    ("pabs_error_pct = 0.1", False),
])
def test_error_lines(line, failed):
    # KLU only warns where it drops an initial condition, and the run then goes on from a wrong start
    run = Run(Path("deck.sp"), f"Circuit: * deck\n{line}\ndone = 1\n")
    assert bool(run.errors) == failed


def test_missing_include_raises_naming_the_deck(tmp_path):
    deck = written(tmp_path, RC_DECK.replace("* rc step\n", "* rc step\n.include nowhere.sp\n"))
    with pytest.raises(NgspiceError, match=rf"{deck}: ngspice failed \(exit 1\)") as error:
        run_deck(deck)
    assert "nowhere.sp" in error.value.log


def test_time_out_raises_naming_the_deck(tmp_path):
    # A guard only: a transient of ten thousand time constants outlasts one second
    deck = written(tmp_path, RC_DECK.replace(".tran 10n 5u", ".tran 10n 10m"))
    with pytest.raises(NgspiceError, match=rf"{deck}: ngspice failed \(TimeoutExpired"):
        run_deck(deck, timeout=1)


def test_missing_deck_raises(tmp_path):
    with pytest.raises(NgspiceError, match="no such deck"):
        run_deck(tmp_path / "absent.sp")


def test_decks_may_not_share_a_folder(tmp_path):
    decks = [written(tmp_path, RC_DECK, "one.sp"), written(tmp_path, RC_DECK, "two.sp")]
    with pytest.raises(NgspiceError, match="share a run folder"):
        run_decks(decks)


def test_runs_come_back_in_order(tmp_path):
    decks = [written(tmp_path / str(volts), RC_DECK.replace("echo done = 1", f"echo done = {volts}"))
             for volts in (3, 1, 2)]
    runs = run_decks(decks, workers=2)
    assert [run.deck for run in runs] == [deck.resolve() for deck in decks]
    assert [run.log.count(f"done = {volts}") for run, volts in zip(runs, (3, 1, 2))] == [1, 1, 1]


@pytest.mark.parametrize("case", ["no raw", "missing vector", "garbled raw", "truncated raw"])
def test_bad_raw_file_fails(tmp_path, case):
    run = run_deck(written(tmp_path, RC_DECK)).check()
    raw = tmp_path / "rc.raw"
    name, wanted = "rc.raw", ["time", "v(out)"]
    if case == "no raw":
        name = "other.raw"
    elif case == "missing vector":
        wanted = ["v(nowhere)"]
    elif case == "garbled raw":
        raw.write_bytes(b"garbage\n")
    else:
        raw.write_bytes(raw.read_bytes()[:2000])
    with pytest.raises(NgspiceError) as error:
        run.vectors(name, wanted)
    print(f"{case}: {error.value}")


def test_params_go_after_every_line():
    text = with_params("* deck\n.param a=1\n.end\n", {"a": 2, "b": "3k"})
    assert text == "* deck\n.param a=1\n.param a=2\n.param b=3k\n.end\n"
    assert with_lines("* deck\n.end\n", "") == "* deck\n.end\n"
    with pytest.raises(ValueError, match="no .end"):
        with_params("* deck\nR1 a 0 1\n", {"a": 2})
