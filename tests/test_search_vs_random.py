# Comparison of the TPE and random samplers

import csv
from pathlib import Path

import pytest

from scripts import load_script

ROOT = Path(__file__).resolve().parents[1]
COMPARE = load_script(ROOT / "studies" / "search_vs_random" / "compare.py", "compare")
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


@pytest.mark.parametrize("within", ["best second", "best first"])
@pytest.mark.parametrize("bests", [(15.5, 17.0, 18.25), (18.25, 17.0, 15.5)])
def test_best_pce_line_in_both_orders(tmp_path, bests, within):
    # Seed N finds its first feasible trial N after 10 N runs, so the runs read 20 (10 to 30) in either order
    for seed, pce in enumerate(bests, start=1):
        pair = (pce - 1.0, pce) if within == "best second" else (pce, pce - 1.0)
        rows = [START, *(trial(number, "COMPLETE", False, 13.0, 1.4) for number in range(1, seed)),
                trial(seed, "COMPLETE", True, pair[0], 1.4), trial(seed + 1, "COMPLETE", True, pair[1], 1.4),
                *(trial(number, "PRUNED") for number in range(seed + 2, 6))]
        write(tmp_path, f"tpe_{seed}", rows)
    write(tmp_path, "random_1", RANDOM)
    found = COMPARE.gather(tmp_path, ROOT / "signoff" / "dickson2.limits.toml", [])
    lines = COMPARE.summary_lines(found, [])
    line = next(line for line in lines if line.startswith("| tpe |"))
    print(f"{within}, bests {bests}: {line}")
    figures = [(item.seed, item.first_feasible, item.runs_to_feasible, item.best_feasible_pce) for item in found
               if item.sampler == "tpe"]
    assert figures == [(seed, seed, 10 * seed, pce) for seed, pce in enumerate(bests, start=1)]
    assert line == "| tpe | 3 | 3 | 20 (10 to 30) | 17.00 % (15.50 to 18.25 %) |"


@pytest.mark.parametrize("pce, vds, near", [(15.0, 1.5, True), (14.99, 1.5, False), (15.0, 1.501, False)])
def test_trial_on_a_bound_is_near(tmp_path, pce, vds, near):
    # The pce row holds 15 % or more and vds_peak 1.5 V or less, so a trial exactly on both meets them
    rows = [START, trial(1, "COMPLETE", False, pce, vds), *(trial(number, "PRUNED") for number in range(2, 6))]
    write(tmp_path, "tpe_1", rows)
    write(tmp_path, "random_1", RANDOM)
    tpe, _ = COMPARE.gather(tmp_path, ROOT / "signoff" / "dickson2.limits.toml", ["ripple"])
    print(f"pce {pce} %, vds_peak {vds} V: first near trial {tpe.first_near}")
    assert tpe.first_near == (1 if near else None)
    assert tpe.best_near_pce == (pce if near else None)


@pytest.mark.parametrize("count", [5, 6, 7])
def test_trial_count_at_its_edge(studies, count):
    # Each study holds 6 trials, so 6 are enough and 7 are refused
    try:
        found = COMPARE.gather(studies, ROOT / "signoff" / "dickson2.limits.toml", [], count)
    except COMPARE.CompareError as error:
        print(f"{count} compared: {error}")
        assert count == 7 and "6 trials, fewer than the 7 compared" in str(error)
    else:
        print(f"{count} compared: {[item.trials for item in found]} trials")
        assert count <= 6 and [item.trials for item in found] == [count, count]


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


def test_sampler_without_a_feasible_study(tmp_path, capsys):
    # Random meets no row in any seed, so it has no figures and no ratio can be formed
    rows = [START, *(trial(number, "COMPLETE", False, 12.0, 1.6) for number in range(1, 5)), trial(5, "FAIL")]
    write(tmp_path, "tpe_1", TPE)
    write(tmp_path, "random_1", rows)
    write(tmp_path, "random_2", rows)
    assert COMPARE.main([str(tmp_path), "--except", "ripple"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines.count("| random | 2 | 0 | none | none |") == 2
    assert lines.count("Ratio of the medians, TPE over random: runs not defined, best PCE not defined") == 2
