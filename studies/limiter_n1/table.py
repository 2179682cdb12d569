#!/usr/bin/env python3
"""Limiter at n1 result tables"""

import csv
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNER_ORDER = ["tt", "ff", "ss", "hot", "cold"]
LIMIT_VDS = 1.5
LIMIT_VGS = 1.65
LIMIT_PCE = 15


def sizes(cell):
    found = re.match(r"n1_w(\d+)_r(\d+)", cell)
    if not found:
        return "VOUT shunt 1 um, 0.60"
    return f"n1 shunt {found.group(1)} um, {int(found.group(2)) / 100:.2f}"


def order(row):
    found = re.match(r"n1_w(\d+)_r(\d+)", row["cell"])
    width, ratio = (int(found.group(1)), int(found.group(2))) if found else (0, 0)
    return (width, ratio, float(row["pin_dbm"]), float(row["rload"]),
            CORNER_ORDER.index(row["corner"]))


def device(text):
    name, peak = text.split()
    return f"{name.upper()} {peak}"


def condition(row):
    return f"{float(row['pin_dbm']):+g} dBm, {float(row['rload']) / 1e3:g} kOhm"


def number(row, name, digits):
    return "-" if row[name] == "" else f"{float(row[name]):.{digits}f}"


def run_table(rows):
    """One line per run, in the order of sizes, condition and corner."""
    lines = ["| Corner | Condition | Sizes | Runs | vp (V) | Vout (V) | PCE (%) | D1 Vds (V) "
             "| Shunt Vds (V) | Shunt Vgs (V) | Worst Vds (V) | pabs error (%) "
             "| settle error (%) | Status | Run folder |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in sorted(rows, key=order):
        lines.append(
            f"| {row['corner']} | {condition(row)} | {sizes(row['cell'])} | {row['runs']} "
            f"| {number(row, 'vp', 4)} | {number(row, 'vout_v', 3)} | {number(row, 'pce_pct', 2)} "
            f"| {number(row, 'd1_vds', 3)} | {number(row, 'ml1_vds', 3)} "
            f"| {number(row, 'ml1_vgs', 3)} | {device(row['vds_worst'])} "
            f"| {number(row, 'pabs_error_pct', 2)} | {number(row, 'settle_error_pct', 4)} "
            f"| {row['status']} | `{Path(row['folder']).name}` |")
    return "\n".join(lines)


def point_table(rows):
    """Worst figure per row and point, from valid runs only."""
    lines = ["| Sizes | Lowest PCE at 0 dBm (%) | Highest Vds at +3 dBm (V) "
             "| Highest Vgs at +3 dBm (V) | Runs void | Both rows met |",
             "|---|---|---|---|---|---|"]
    cells = sorted({row["cell"] for row in rows}, key=lambda cell: order(
        next(row for row in rows if row["cell"] == cell)))
    for cell in cells:
        mine = [row for row in rows if row["cell"] == cell]
        valid = [row for row in mine if row["status"] == "ok"]
        void = len(mine) - len(valid)
        pce = [row for row in valid if float(row["pin_dbm"]) == 0]
        stress = [row for row in valid if float(row["pin_dbm"]) == 3]
        peak = lambda row, kind: float(row[f"{kind}_worst"].split()[1])
        where = lambda row: f"{row['corner']}, {float(row['rload']) / 1e3:g} kOhm"
        met = void == 0 and bool(pce) and bool(stress)
        cells_out = []
        if pce:
            low = min(pce, key=lambda row: float(row["pce_pct"]))
            met = met and float(low["pce_pct"]) >= LIMIT_PCE
            cells_out.append(f"{float(low['pce_pct']):.2f} ({low['corner']})")
        else:
            cells_out.append("-")
        for kind, limit in [("vds", LIMIT_VDS), ("vgs", LIMIT_VGS)]:
            if stress:
                high = max(stress, key=lambda row: peak(row, kind))
                met = met and peak(high, kind) <= limit
                cells_out.append(f"{device(high[kind + '_worst'])} ({where(high)})")
            else:
                cells_out.append("-")
        lines.append(f"| {sizes(cell)} | {' | '.join(cells_out)} | {void} "
                     f"| {'yes' if met else 'no'} |")
    return "\n".join(lines)


def main():
    with open(HERE / "runs.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    steps = sys.argv[1:] or sorted({row["step"] for row in rows})
    for step in steps:
        chosen = [row for row in rows if row["step"] in step.split(",")]
        print(point_table(chosen) + "\n")
        print(run_table(chosen) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
