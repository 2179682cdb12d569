#!/usr/bin/env python3
"""Run a block's rect bench over the kit's mismatch at tt, one seed a sample, and summarise its PCE."""

import argparse
import csv
import math
import os
import statistics
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from allstagesizer import SizeError, load
from allstagesizer.sizing import SizerError, bench_figures, with_sections
from allstagesizer.spice import NgspiceError, run_decks, with_params

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "rect.sp"
COLUMNS = ("sample", "seed", "pce_pct", "vout_v", "ripple_mv", "pabs_error_pct", "settle_error_pct")

# The kit's mismatch sections in place of the typical ones, as signoff runs its samples
MISMATCH = (".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerCAP.lib cap_typ_mismatch",
            ".lib cornerRES.lib res_typ_mismatch", ".lib cornerDIO.lib dio_tt")


class MonteCarloError(RuntimeError):
    """A run or a table that cannot give the statistics."""


@dataclass
class Row:
    """The specification's mismatch row of PCE: its limit, condition and corner."""

    name: str
    limit: float
    pin_dbm: float
    rload: float
    corner: dict


@dataclass
class Summary:
    count: int
    worst: dict
    mean: float
    deviation: float
    below: int
    limit: float

    def lines(self):
        return [f"samples: {self.count}",
                f"worst: {self.worst['pce_pct']:.3f} % (sample {self.worst['sample']}, seed {self.worst['seed']})",
                f"mean: {self.mean:.3f} %",
                f"standard deviation: {self.deviation:.3f} %",
                f"below {self.limit:g} %: {self.below}"]


def mismatch_row(path):
    """The row of the limits file that holds PCE over mismatch samples, with its typical corner."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"{path}: not a readable specification ({error})") from None
    rows = [spec for spec in table.get("spec", []) if spec.get("samples") and spec.get("figure") == "rect.pce_pct"]
    corners = {corner.get("name"): corner for corner in table.get("corner", [])}
    if len(rows) != 1 or "tt" not in corners:
        raise MonteCarloError(f"{path}: needs one mismatch row of rect.pce_pct and a corner tt, "
                              f"holds {len(rows)} such rows")
    spec = rows[0]
    at = spec.get("at", {})
    try:
        return Row(spec["name"], float(spec["min"]), float(at["pin_dbm"]), float(at["rload"]), corners["tt"])
    except (KeyError, TypeError, ValueError):
        raise MonteCarloError(f"{path}: row {spec.get('name')} needs a min and one pin_dbm and rload") from None


def mismatch_body(text, temp, seed):
    """The bench body with the kit's mismatch sections, the temperature and the seed of one sample."""
    return with_sections(text, (f"{MISMATCH[0]}\n.temp {temp}\n.option seed={seed}", *MISMATCH[1:]))


def summarise(rows, limit):
    """Worst sample, mean, standard deviation over the samples and the count below the limit."""
    if len(rows) < 2:
        raise MonteCarloError(f"{len(rows)} samples, too few for a standard deviation")
    values = [row["pce_pct"] for row in rows]
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise MonteCarloError("a sample has no finite PCE")
    worst = min(rows, key=lambda row: (row["pce_pct"], row["sample"]))
    return Summary(len(rows), worst, statistics.fmean(values), statistics.stdev(values),
                   sum(value < limit for value in values), limit)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: no such table")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or list(reader.fieldnames) != list(COLUMNS):
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            raise MonteCarloError(f"{path}: the header is not {','.join(COLUMNS)}"
                                  + (f" (no {', '.join(missing)})" if missing else ""))
        rows = []
        for number, record in enumerate(reader, start=2):
            try:
                row = {"sample": int(record["sample"]), "seed": int(record["seed"]),
                       **{name: float(record[name]) for name in COLUMNS[2:]}}
            except (TypeError, ValueError):
                raise MonteCarloError(f"{path}: line {number} is garbled") from None
            if infinite := [name for name in COLUMNS[2:] if not math.isfinite(row[name])]:
                raise MonteCarloError(f"{path}: line {number} has no finite {', '.join(infinite)}")
            rows.append(row)
    if not rows:
        raise MonteCarloError(f"{path}: no samples")
    return rows


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def run_samples(rectifier, row, cell, start, samples, seed, workers, folder):
    """Run one deck a sample, seeds from the first on, and return a table row a sample."""
    body = BODY.read_text()
    decks = []
    for sample in range(1, samples + 1):
        place = folder / f"sample_{sample:04d}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "body.sp").write_text(mismatch_body(body, row.corner["temp"], seed + sample - 1))
        deck = place / "rect.sp"
        lines = rectifier.bench_text(body=str(place / "body.sp"), cell=str(cell), start=str(start))
        deck.write_text(with_params(lines, {"pin_dbm": f"{row.pin_dbm:g}", "rload": f"{row.rload:g}"}))
        decks.append(deck)

    # Report each run as it ends
    started, done = time.monotonic(), []

    def finished(place):
        done.append(place)
        print(f"{len(done)} of {samples} samples run ({place.name}), {time.monotonic() - started:.0f} s", flush=True)

    runs = run_decks(decks, workers=workers, kit=True, finished=finished)
    devices = [element.name.lower() for element in rectifier.mosfets()]
    table = []
    for sample, run in enumerate(runs, start=1):
        run.check()
        figures = bench_figures(run.log, run.deck, devices)
        if missing := [name for name in COLUMNS[2:] if name not in figures]:
            raise MonteCarloError(f"{run.deck}: printed no {', '.join(missing)}")
        table.append({"sample": sample, "seed": seed + sample - 1, **figures})
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", type=Path, help="the design file, such as designs/dickson2.toml")
    parser.add_argument("--cell", type=Path, help="netlist to run (default: build/extracted/NAME.spice)")
    parser.add_argument("--start", type=Path, help="start table (default: benches/NAME/start.sp)")
    parser.add_argument("--limits", type=Path, help="specification (default: signoff/NAME.limits.toml)")
    parser.add_argument("--samples", type=int, default=300, help="mismatch samples")
    parser.add_argument("--seed", type=int, default=1, help="seed of the first sample; each next one adds 1")
    parser.add_argument("--workers", type=int, default=1, help="bench runs at once, one ngspice thread each")
    parser.add_argument("--folder", type=Path, help="run folder (default: build/montecarlo/NAME)")
    parser.add_argument("--csv", type=Path, help="table to write (default: FOLDER/samples.csv)")
    parser.add_argument("--table", type=Path, help="summarise this table instead of running")
    arguments = parser.parse_args(argv)

    try:
        rectifier = load(arguments.design)
        row = mismatch_row(arguments.limits or ROOT / "signoff" / f"{rectifier.name}.limits.toml")
        if arguments.table:
            table = read_table(arguments.table)
        else:
            cell = arguments.cell or ROOT / "build" / "extracted" / f"{rectifier.name}.spice"
            start = arguments.start or ROOT / "benches" / rectifier.name / "start.sp"
            for path in (cell, start):
                if not path.is_file():
                    raise MonteCarloError(f"no file at {path}")
            if "PDK_ROOT" not in os.environ:
                raise MonteCarloError("PDK_ROOT is not set")
            if arguments.samples < 2 or arguments.workers < 1:
                raise MonteCarloError("--samples must be 2 or more and --workers 1 or more")
            folder = (arguments.folder or ROOT / "build" / "montecarlo" / rectifier.name).resolve()
            print(f"running {arguments.samples} mismatch samples of {rectifier.name} on {cell} at tt, "
                  f"{row.pin_dbm:g} dBm, {row.rload:g} Ohm, seeds {arguments.seed} to "
                  f"{arguments.seed + arguments.samples - 1}, {arguments.workers} at a time", flush=True)
            table = run_samples(rectifier, row, cell.resolve(), start.resolve(), arguments.samples, arguments.seed,
                                arguments.workers, folder)
            path = arguments.csv or folder / "samples.csv"
            write_table(path, table)
            print(f"wrote {path}")
        summary = summarise(table, row.limit)
    except (SizeError, SizerError, MonteCarloError, NgspiceError, OSError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1

    print(f"{row.name}: PCE of {rectifier.name} over mismatch at tt, {row.pin_dbm:g} dBm, {row.rload:g} Ohm")
    print("\n".join(summary.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
