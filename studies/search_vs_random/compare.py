#!/usr/bin/env python3
"""Compare sizer studies of one block run with optuna's TPE and random samplers over several seeds."""

import argparse
import csv
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from allstagesizer.sizing import OBJECTIVE, SizerError, load_specification

ROOT = Path(__file__).resolve().parents[2]

# Trial 0 is the design that every study starts from, enqueued by the sizer, so neither sampler drew it
START = 0
FOLDER = re.compile(r"^(tpe|random)_(\d+)$")
COLUMNS = ("sampler", "seed", "trials", "completed", "failed", "screened", "runs", "first_feasible",
           "runs_to_feasible", "best_feasible_pce", "first_near", "runs_to_near", "best_near_pce")


class CompareError(RuntimeError):
    """A study folder or table that cannot be compared."""


@dataclass
class Study:
    sampler: str
    seed: int
    trials: int
    completed: int
    failed: int
    screened: int
    runs: int
    first_feasible: int = None
    runs_to_feasible: int = None
    best_feasible_pce: float = None
    first_near: int = None
    runs_to_near: int = None
    best_near_pce: float = None

    def row(self):
        return {name: "" if getattr(self, name) is None else getattr(self, name) for name in COLUMNS}


def read_trials(path):
    """The rows of a trials.csv that allstagesizer size wrote, in trial order."""
    if not path.is_file():
        raise CompareError(f"{path}: no such table")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"trial", "state", "feasible", OBJECTIVE} <= set(reader.fieldnames):
            raise CompareError(f"{path}: not a trials table of allstagesizer size")
        rows = list(reader)
    if not rows:
        raise CompareError(f"{path}: no trials")
    try:
        rows.sort(key=lambda row: int(row["trial"]))
    except ValueError:
        raise CompareError(f"{path}: a trial number is garbled") from None
    return rows


def number(path, row, name):
    text = row.get(name, "")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CompareError(f"{path}: trial {row['trial']} has {name} = {text!r}, not a number") from None
    if not math.isfinite(value):
        raise CompareError(f"{path}: trial {row['trial']} has {name} = {text}")
    return value


def best(current, value):
    return value if current is None else max(current, value)


def near(path, row, rows_judged, left_out):
    """Whether a completed trial meets every judged row but the ones left out."""
    for spec in rows_judged:
        if spec.name in left_out or not row.get(spec.name):
            continue
        if spec.violation(number(path, row, spec.name)) > 0:
            return False
    return True


def study(path, sampler, seed, specification, points, left_out, count=None):
    """The figures of one study over its first count of trials, the start left out: trials by state, bench
    runs, and the first and best feasible trials."""
    rows = read_trials(path)
    if count is not None:
        if len(rows) < count:
            raise CompareError(f"{path}: {len(rows)} trials, fewer than the {count} compared")
        rows = rows[:count]
    found = Study(sampler, seed, len(rows), 0, 0, 0, 0)
    for row in rows:
        if int(row["trial"]) == START:
            continue
        state = row["state"]
        if state == "PRUNED":
            found.screened += 1
            continue
        if state not in ("COMPLETE", "FAIL"):
            raise CompareError(f"{path}: trial {row['trial']} is {state}, not finished")

        # A failed trial may have stopped early, so it counts every point, as an upper bound
        found.runs += points
        if state == "FAIL":
            found.failed += 1
            continue
        found.completed += 1
        pce = number(path, row, OBJECTIVE)
        if row["feasible"] not in ("True", "False"):
            raise CompareError(f"{path}: trial {row['trial']} has feasible = {row['feasible']!r}")
        if row["feasible"] == "True":
            if found.first_feasible is None:
                found.first_feasible, found.runs_to_feasible = int(row["trial"]), found.runs
            found.best_feasible_pce = best(found.best_feasible_pce, pce)
        if near(path, row, specification.rows, left_out):
            if found.first_near is None:
                found.first_near, found.runs_to_near = int(row["trial"]), found.runs
            found.best_near_pce = best(found.best_near_pce, pce)
    return found


def gather(folder, limits, left_out, count=None, points=None):
    specification = load_specification(limits)
    unknown = [name for name in left_out if name not in {row.name for row in specification.rows}]
    if unknown:
        raise CompareError(f"{limits} has no row {', '.join(unknown)}")
    points = points or len(specification.points())
    if not folder.is_dir():
        raise CompareError(f"{folder}: no such folder")
    studies = []
    for place in sorted(folder.iterdir()):
        match = FOLDER.match(place.name)
        if match and place.is_dir():
            studies.append(study(place / "trials.csv", match[1], int(match[2]), specification, points, left_out,
                                 count))
    if not studies:
        raise CompareError(f"{folder}: no study folder named tpe_SEED or random_SEED")
    counts = {sampler: sum(item.sampler == sampler for item in studies) for sampler in ("tpe", "random")}
    trials = {item.trials for item in studies}
    if 0 in counts.values() or len(trials) != 1:
        raise CompareError(f"{folder}: needs both samplers at one trial count, holds {counts['tpe']} TPE and "
                           f"{counts['random']} random studies of {', '.join(str(count) for count in sorted(trials))} "
                           "trials")
    return sorted(studies, key=lambda item: (item.sampler != "tpe", item.seed))


def spread(values):
    """Median, least and greatest of the values that exist, and how many exist."""
    present = sorted(value for value in values if value is not None)
    if not present:
        return None, None, None, 0
    return statistics.median(present), present[0], present[-1], len(present)


def summary_lines(studies, left_out):
    """A Markdown table of each sampler's figures over its seeds, with the ratio of TPE over random."""
    head = ("Sampler", "Seeds", "Found", "Runs to the first (median, range)", "Best worst-corner PCE (median, range)")
    figures = [("feasible", "runs_to_feasible", "best_feasible_pce", "every row")]
    if left_out:
        figures.append(("near", "runs_to_near", "best_near_pce", f"every row but {', '.join(left_out)}"))
    lines = []
    for _, runs_name, pce_name, title in figures:
        lines += [f"Trials that meet {title}:", "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        medians = {}
        for sampler in ("tpe", "random"):
            group = [item for item in studies if item.sampler == sampler]
            runs = spread([getattr(item, runs_name) for item in group])
            pce = spread([getattr(item, pce_name) for item in group])
            medians[sampler] = (runs[0], pce[0])
            runs_text = f"{runs[0]:g} ({runs[1]} to {runs[2]})" if runs[3] else "none"
            pce_text = f"{pce[0]:.2f} % ({pce[1]:.2f} to {pce[2]:.2f} %)" if pce[3] else "none"
            lines.append(f"| {sampler} | {len(group)} | {runs[3]} | {runs_text} | {pce_text} |")
        ratios = []
        for index, name in ((0, "runs"), (1, "best PCE")):
            tpe, random = medians["tpe"][index], medians["random"][index]
            ratios.append(f"{name} {tpe / random:.2f}" if tpe is not None and random else f"{name} not defined")
        lines += ["", f"Ratio of the medians, TPE over random: {', '.join(ratios)}", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of the studies, each in tpe_SEED or random_SEED")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "dickson2.limits.toml",
                        help="specification that the studies were judged on")
    parser.add_argument("--except", dest="left_out", nargs="*", default=[], metavar="ROW",
                        help="rows left out of a second count of the trials that meet the rest")
    parser.add_argument("--trials", type=int, help="compare the first trials of each study (default: all)")
    parser.add_argument("--points", type=int, help="bench points of each trial, where the studies ran with "
                                                   "--points (default: every point that the sizer runs)")
    parser.add_argument("--csv", type=Path, help="table of every study to write")
    arguments = parser.parse_args(argv)

    try:
        for name in ("trials", "points"):
            if getattr(arguments, name) is not None and getattr(arguments, name) < 1:
                raise CompareError(f"--{name} must be 1 or more, not {getattr(arguments, name)}")
        studies = gather(arguments.folder, arguments.limits, arguments.left_out, arguments.trials, arguments.points)
    except (CompareError, SizerError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    for item in studies:
        print(f"{item.sampler} seed {item.seed}: {item.trials} trials, {item.completed} completed, "
              f"{item.failed} failed, {item.screened} screened, {item.runs} bench runs", flush=True)
    if arguments.csv:
        arguments.csv.parent.mkdir(parents=True, exist_ok=True)
        with arguments.csv.open("w", newline="") as stream:
            writer = csv.DictWriter(stream, fieldnames=COLUMNS)
            writer.writeheader()
            writer.writerows(item.row() for item in studies)
        print(f"wrote {arguments.csv}")
    print("\n".join(summary_lines(studies, arguments.left_out)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
