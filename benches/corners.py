#!/usr/bin/env python3
"""Run a block's rect bench at every corner and condition of its specification."""

import argparse
import csv
import os
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

from allstagesizer import SizeError, load
from allstagesizer.model import ModelError, load_table
from allstagesizer.sizing import PEAKS, SizerError, judge, load_specification, run_points
from allstagesizer.spice import NgspiceError

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("corner", "pin_dbm", "rload", "vp_v", "vout_v", "pce_pct", "ripple_mv", "pabs_error_pct",
           "settle_error_pct") + tuple(f"{peak}{part}" for peak in PEAKS for part in ("", "_device"))


def conditions(specification):
    """Every (pin_dbm, rload) that a row of the specification is judged at, in the order of the rows."""
    found = []
    for row in specification.rows:
        found += [condition for condition in row.conditions if condition not in found]
    return found


def point(text):
    corner, _, rest = text.partition(":")
    pin_dbm, _, rload = rest.partition(":")
    try:
        return corner, float(pin_dbm), float(rload)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not corner:pin_dbm:rload") from None


def read_corners(path):
    """The [[corner]] tables of a TOML file by name, each with a process, a temperature and its passives."""
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizerError(f"{path}: not a readable corner file ({error})") from None
    corners = {}
    for corner in table.get("corner", []):
        name = corner.get("name")
        if not isinstance(name, str) or name in corners or not {"process", "temp"} <= set(corner):
            raise SizerError(f"{path}: every corner needs a name of its own, a process and a temp")
        corners[name] = corner
    if not corners:
        raise SizerError(f"{path}: no [[corner]] table")
    return corners


def table_lines(rows):
    """A Markdown table of the stress and body peaks at each point, with the RFIN amplitude."""
    head = ("Corner", "Condition", "RFIN amplitude (V)", "Vout (V)", "PCE (%)", "Peak Vds (V)", "Peak Vgs (V)",
            "Peak Vsb (V)", "Peak Vdb (V)", "Peak Vgb (V)")
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        peaks = [f"{row[peak]:.3f} {row[peak + '_device'].upper()}" for peak in PEAKS]
        lines.append(f"| {row['corner']} | {row['pin_dbm']:+g} dBm, {row['rload'] / 1e3:g} kOhm | {row['vp_v']:.3f} "
                     f"| {row['vout_v']:.3f} | {row['pce_pct']:.2f} | " + " | ".join(peaks) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", type=Path, help="the design file, such as designs/dickson2.toml")
    parser.add_argument("--cell", type=Path, help="netlist to run, such as build/extracted/dickson2.spice "
                                                  "(default: the schematic that the design gives)")
    parser.add_argument("--start", type=Path, help="start table (default: the model's, or a rough one)")
    parser.add_argument("--limits", type=Path, help="specification (default: signoff/NAME.limits.toml)")
    parser.add_argument("--corners", type=Path, help="TOML of [[corner]] tables to run in place of the "
                                                     "specification's, such as studies/crossings/corners.toml")
    parser.add_argument("--points", type=point, nargs="+", help="only these corner:pin_dbm:rload points")
    parser.add_argument("--workers", type=int, default=1, help="bench runs at once, one ngspice thread each")
    parser.add_argument("--folder", type=Path, help="run folder (default: build/corners/NAME)")
    parser.add_argument("--csv", type=Path, help="table to write (default: FOLDER/corners.csv)")
    arguments = parser.parse_args(argv)

    try:
        rectifier = load(arguments.design)
        specification = load_specification(arguments.limits or ROOT / "signoff" / f"{rectifier.name}.limits.toml")
        if arguments.corners:
            specification = replace(specification, corners=read_corners(arguments.corners))
        for path in (arguments.cell, arguments.start):
            if path is not None and not path.is_file():
                raise SizerError(f"no file at {path}")
        if "PDK_ROOT" not in os.environ:
            raise SizerError("PDK_ROOT is not set")
        if arguments.workers < 1:
            raise SizerError(f"--workers must be 1 or more, not {arguments.workers}")
        points = arguments.points or [(corner, *condition) for condition in conditions(specification)
                                      for corner in specification.corners]
        specification.points(points)
        folder = (arguments.folder or ROOT / "build" / "corners" / rectifier.name).resolve()
        source = arguments.cell or "the schematic"
        print(f"running {len(points)} points of {rectifier.name} on {source}, {arguments.workers} at a time",
              flush=True)
        figures = run_points(rectifier, folder, specification, points, load_table(), arguments.workers,
                             arguments.cell and arguments.cell.resolve(),
                             arguments.start and arguments.start.resolve())
    except (SizeError, SizerError, ModelError, NgspiceError, OSError) as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1

    # Per-point table
    rows = [{"corner": corner, "pin_dbm": pin_dbm, "rload": rload, **found}
            for (corner, pin_dbm, rload), found in figures.items()]
    path = arguments.csv or folder / "corners.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    print("\n".join(table_lines(rows)))

    # Worst of each row over the points run
    benched = replace(specification, rows=tuple(row for row in specification.rows if row.figure != "area_um2"))
    for row, where, value, violation in judge(benched, figures, None):
        if where is None:
            print(f"{row.name}: not run at these points")
            continue
        state = "met" if violation <= 0 else "missed"
        print(f"{row.name}: {value:.4g} at {'/'.join(str(part) for part in where)} ({state})")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
