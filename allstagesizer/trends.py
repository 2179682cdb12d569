# Trends of the RLoad sweeps

import argparse
import csv
import hashlib
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ("case", "stages", "rload_ohm", "vout_v", "pabs_uw", "pav_uw", "pce_pct", "settle_error_pct", "runs",
           "rfin_peak_v", "vds_peak_v", "vds_peak_device", "over_limit")
NUMBERS = tuple(name for name in COLUMNS if name not in ("case", "vds_peak_device"))
MIN_LOADS = 12
SETTLED_PCT = 0.2
RATIO = (1.5, 2.0)
VDS_LIMIT = 1.5

# Magic's number of a piece of a net, as in n1__label0xt3
MAGIC_PIECE = re.compile(r"(__label\d+)xt\d+")

# Table values carry six digits, so a ratio written as exactly 1.5 can come out a hair below it
RATIO_SLACK = 1e-9


class TrendError(ValueError):
    """A sweep table or a trend that cannot be judged. The message names the table or the trend."""


@dataclass(frozen=True)
class Point:
    rload: float
    vout: float
    pce: float
    over_limit: bool = False


@dataclass(frozen=True)
class Table:
    """One sweep table. points holds the points of each stage count in order of load."""

    path: Path
    title: str
    command: str
    commit: str
    digests: tuple
    points: dict


@dataclass(frozen=True)
class Trend:
    name: str
    passed: bool
    text: str


def _is_digest(text):
    return len(text) == 64 and all(char in "0123456789abcdef" for char in text.lower())


def _header(path, comments):
    title, fields, digests = "", {}, []
    for index, line in enumerate(comments):
        key, _, rest = line.partition(":")
        if key in ("command", "commit"):
            fields[key] = rest.strip()
        elif key == "digest":
            hexdigest, _, name = rest.strip().partition(" ")
            if not _is_digest(hexdigest) or not name.strip():
                raise TrendError(f"{path}: the digest line {line!r} is not 64 hex digits and a path")
            digests.append((hexdigest.lower(), name.strip()))
        elif index == 0:
            title = line
    if not digests:
        raise TrendError(f"{path}: no digest line, so the files it was made from are unknown")
    return title, fields.get("command", ""), fields.get("commit", ""), tuple(digests)


def _point(path, number, row):
    values = {}
    for name in NUMBERS:
        try:
            values[name] = float(row[name])
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise TrendError(f"{path}: line {number}: {name} = {row[name]!r} is not a finite number")
    stages, rload, settle = values["stages"], values["rload_ohm"], values["settle_error_pct"]
    if not stages.is_integer() or stages < 1:
        raise TrendError(f"{path}: line {number}: {row['stages']!r} is not a stage count")
    if rload <= 0:
        raise TrendError(f"{path}: line {number}: the load {row['rload_ohm']} Ohm is not positive")
    if abs(settle) > SETTLED_PCT:
        raise TrendError(f"{path}: line {number}: {row['case']} at {rload:g} Ohm has not settled "
                         f"({settle:g} % error left, over {SETTLED_PCT} %)")
    flag, over = values["over_limit"], values["vds_peak_v"] > VDS_LIMIT
    if flag not in (0, 1) or bool(flag) != over:
        raise TrendError(f"{path}: line {number}: over_limit = {row['over_limit']!r} where the peak Vds of "
                         f"{row['vds_peak_v']} V lies {'above' if over else 'at or below'} {VDS_LIMIT} V")
    return int(stages), Point(rload, values["vout_v"], values["pce_pct"], bool(flag))


def read_table(path):
    """The title, command, commit, digests and points of one sweep table. Raises TrendError if it cannot be judged."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise TrendError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise TrendError(f"{path}: not UTF-8 text") from None
    if not any(line.strip() for line in lines):
        raise TrendError(f"{path}: empty")

    # Split the comment lines from the CSV
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    title, command, commit, digests = _header(path, [line[1:].strip() for line in lines[:start]])
    reader = csv.reader(lines[start:])
    header = next((values for values in reader if values), None)
    if not header:
        raise TrendError(f"{path}: no CSV header")
    if missing := [name for name in COLUMNS if name not in header]:
        raise TrendError(f"{path}: no column {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise TrendError(f"{path}: a column is named twice in the header")

    # Read the points of every stage count
    points, cases = {}, {}
    for values in reader:
        number = start + reader.line_num
        if not values:
            continue
        if len(values) != len(header):
            raise TrendError(f"{path}: line {number} has {len(values)} values, not {len(header)}")
        row = dict(zip(header, values))
        stages, point = _point(path, number, row)
        if cases.setdefault(stages, row["case"]) != row["case"]:
            raise TrendError(f"{path}: line {number}: cases {cases[stages]} and {row['case']} "
                             f"both have {stages} stages")
        points.setdefault(stages, []).append(point)
    if not points:
        raise TrendError(f"{path}: no data row")

    # Check the loads of every stage count
    for stages, rows in points.items():
        rows.sort(key=lambda point: point.rload)
        loads = [point.rload for point in rows]
        if len(set(loads)) != len(loads):
            raise TrendError(f"{path}: {cases[stages]} repeats a load")
        if len(loads) < MIN_LOADS:
            raise TrendError(f"{path}: {cases[stages]} has {len(loads)} loads, fewer than {MIN_LOADS}")
    counts = sorted(points)
    first = [point.rload for point in points[counts[0]]]
    for stages in counts[1:]:
        if [point.rload for point in points[stages]] != first:
            raise TrendError(f"{path}: {cases[stages]} was swept over other loads than {cases[counts[0]]}")
    return Table(path, title, command, commit, digests, {stages: tuple(points[stages]) for stages in counts})


def _stage_word(stages):
    return f"{stages} stage" if stages == 1 else f"{stages} stages"


def _ohm(value):
    for scale, unit in ((1e6, "MOhm"), (1e3, "kOhm")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Ohm"


def _counts(points, name):
    if missing := [stages for stages in (1, 2) if stages not in points]:
        raise TrendError(f"{name}: no {' or '.join(_stage_word(stages) for stages in missing)} case in the table")
    return sorted(points)


def small_load(points):
    """Vout of 1 stage at the least load is at least that of 2 stages."""
    _counts(points, "small_load")
    one, two = points[1][0], points[2][0]
    text = f"Vout at {_ohm(one.rload)}: 1 stage {one.vout:.4g} V, 2 stages {two.vout:.4g} V"
    return Trend("small_load", one.vout >= two.vout, text)


def large_load(points):
    """Vout of 2 stages at the greatest load is above that of 1 stage, and 1.5 to 2 times it."""
    _counts(points, "large_load")
    one, two = points[1][-1], points[2][-1]
    ratio = two.vout / one.vout if one.vout > 0 else math.inf
    inside = RATIO[0] * (1 - RATIO_SLACK) <= ratio <= RATIO[1] * (1 + RATIO_SLACK)
    text = (f"Vout at {_ohm(one.rload)}: 1 stage {one.vout:.4g} V, 2 stages {two.vout:.4g} V, "
            f"ratio {ratio:.3f} ({RATIO[0]:g} to {RATIO[1]:g})")
    return Trend("large_load", two.vout > one.vout and inside, text)


def vertex(before, top, after):
    """The peak of the parabola in log load through the greatest PCE and its two neighbours.

    Two stage counts can share the grid point of their greatest PCE while their peaks differ,
    so the peak is placed between the points.
    """
    xs = [math.log(point.rload) for point in (before, top, after)]
    ys = [point.pce for point in (before, top, after)]
    slope_low = (ys[1] - ys[0]) / (xs[1] - xs[0])
    slope_high = (ys[2] - ys[1]) / (xs[2] - xs[1])
    curvature = (slope_high - slope_low) / (xs[2] - xs[0])
    if curvature >= 0:
        return top
    x = (xs[0] + xs[1]) / 2 - slope_low / (2 * curvature)
    pce = ys[1] + slope_low * (x - xs[1]) + curvature * (x - xs[0]) * (x - xs[1])
    return Point(math.exp(x), top.vout, pce)


def _peaks(points, name, label, figure, holds):
    counts = _counts(points, name)
    peaks, edges = {}, []
    for stages in counts:
        row = points[stages]
        index = max(range(len(row)), key=lambda place: row[place].pce)
        # A greatest PCE that the last load shares has not fallen at that end
        if row[-1].pce == row[index].pce:
            index = len(row) - 1
        if index in (0, len(row) - 1):
            peaks[stages] = row[index]
            edges.append(f"The peak of {_stage_word(stages)} lies at the {'first' if index == 0 else 'last'} load, "
                         f"so the true peak may lie outside the sweep")
        else:
            peaks[stages] = vertex(*row[index - 1:index + 2])
    text = f"{label}: " + ", ".join(f"{_stage_word(stages)} {figure(peaks[stages])}" for stages in counts)
    rising = all(holds(peaks[low], peaks[high]) for low, high in zip(counts, counts[1:]))
    return Trend(name, rising and not edges, ". ".join([text, *edges]))


def peak_load(points):
    """The load of peak PCE rises strictly from each stage count to the next."""
    return _peaks(points, "peak_load", "load of peak PCE", lambda point: _ohm(point.rload),
                  lambda low, high: high.rload > low.rload)


def peak_pce(points):
    """Peak PCE does not rise from each stage count to the next."""
    return _peaks(points, "peak_pce", "peak PCE", lambda point: f"{point.pce:.4g} % at {_ohm(point.rload)}",
                  lambda low, high: high.pce <= low.pce)


TRENDS = (small_load, large_load, peak_load, peak_pce)


def file_digest(path):
    """The sha256 of a file, and of an extracted netlist without the names that Magic numbers.

    Two extractions of one GDS can number the pieces of a net and name the parasitic elements
    differently, and can hang a coupling capacitor on another piece of the same net (5 of 10
    runs of `make build/extracted/dickson2.spice` from the tests on one GDS gave one capacitor
    of 2.53061 fF from RFIN to n1 where the others gave two of 1.2653 fF to two pieces). An
    extracted netlist is therefore digested as its sorted element lines without instance names
    and piece numbers, with the capacitors between the same two nets summed to 4 digits.
    """
    data = Path(path).read_bytes()
    text = data.decode("utf-8", errors="replace")
    if not text.split("\n", 1)[0].rstrip().endswith("extracted by Magic"):
        return hashlib.sha256(data).hexdigest()
    lines, capacitors = [], {}
    for line in text.splitlines():
        line = MAGIC_PIECE.sub(r"\1", line)
        kind = line[:1].upper()
        if kind in ("X", "R", "C"):
            line = line.partition(" ")[2]
        fields = line.split()
        if kind == "C" and len(fields) == 3 and _is_number(fields[2]):
            pair = tuple(sorted(fields[:2]))
            capacitors[pair] = capacitors.get(pair, 0.0) + float(fields[2])
            continue
        lines.append(line)
    lines += [f"C {low} {high} {farad:.4g}" for (low, high), farad in capacitors.items()]
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def changed_files(table, root=ROOT):
    """The paths of a table's digest lines whose files changed or are gone, relative to root."""
    changed = []
    for hexdigest, name in table.digests:
        try:
            now = file_digest(Path(root) / name)
        except OSError:
            now = None
        if now != hexdigest:
            changed.append(name)
    return changed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m allstagesizer.trends",
                                     description="Check the trends of the reference measurements on RLoad "
                                                 "sweep tables and the digests of the files they were made from.")
    parser.add_argument("tables", type=Path, nargs="+", help="sweep tables written by benches/sweep.py")
    parser.add_argument("--root", type=Path, default=ROOT,
                        help="folder that the digest paths are relative to (default: the project root)")
    arguments = parser.parse_args(argv)

    # Read every table first, so that a bad one stops the run before any verdict
    try:
        tables = [read_table(path) for path in arguments.tables]
    except TrendError as error:
        print(f"trends: {error}", file=sys.stderr)
        return 2

    failures = 0
    for table in tables:
        loads = len(next(iter(table.points.values())))
        print(f"{table.path}: {table.title} ({', '.join(map(str, table.points))} stages, {loads} loads)", flush=True)
        flagged = [f"{_stage_word(stages)} at {_ohm(point.rload)}" for stages, row in table.points.items()
                   for point in row if point.over_limit]
        print(f"  peak Vds above {VDS_LIMIT} V: {', '.join(flagged) or 'at no point'}", flush=True)
        for check in TRENDS:
            try:
                result = check(table.points)
            except TrendError as error:
                print(f"trends: {table.path}: {error}", file=sys.stderr)
                return 2
            print(f"  {result.name} {'holds' if result.passed else 'FAILS'}: {result.text}", flush=True)
            failures += not result.passed
        for name in changed_files(table, arguments.root):
            print(f"  changed since the table was made: {name}", flush=True)
            failures += 1

    print(f"trends: {'every trend holds and no file changed' if not failures else f'{failures} failures'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
