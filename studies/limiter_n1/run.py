#!/usr/bin/env python3
"""Limiter at n1 runs"""

import argparse
import concurrent.futures
import csv
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from allstagesizer.spice import ERROR_LINE, NgspiceError, run_deck  # noqa: E402

HERE = Path(__file__).resolve().parent
START = ROOT / "benches" / "rect_start.sp"
RESULTS = HERE / "runs.csv"
WORK = Path("/tmp/study")

# Command that the runner starts in the run folder, on its numbered copy of rect.sp
COMMAND = "ngspice -D num_threads=1 -b rect_1.sp"

# Corners as (MOS, CAP, RES, temperature)
CORNERS = {
    "tt": ("mos_tt", "cap_typ", "res_typ", 27),
    "ff": ("mos_ff", "cap_bcs", "res_bcs", 27),
    "ss": ("mos_ss", "cap_wcs", "res_wcs", 27),
    "hot": ("mos_tt", "cap_typ", "res_typ", 125),
    "cold": ("mos_tt", "cap_typ", "res_typ", -40),
}

NUMBER = r"([-+0-9.eE]+|nan|inf)"
FIELDS = ["step", "cell", "corner", "pin_dbm", "rload", "runs", "vp", "vout_v", "pce_pct",
          "pabs_error_pct", "settle_error_pct", "d1_vds", "ml1_vds", "ml1_vgs", "ml1_vgd",
          "vds_worst", "vgs_worst", "status", "folder", "command", "deck"]


def deck_text(deck, cell, corner, pin_dbm, rload, rout):
    """The deck with absolute includes, the corner and the condition."""
    mos, cap, res, temp = CORNERS[corner]
    text = deck.read_text()
    swaps = [(".param cout=5p rout=3k", f".param cout=5p rout={rout}"),
             (".lib cornerMOSlv.lib mos_tt", f".lib cornerMOSlv.lib {mos}"),
             (".lib cornerCAP.lib cap_typ", f".lib cornerCAP.lib {cap}"),
             (".lib cornerRES.lib res_typ", f".lib cornerRES.lib {res}\n.temp {temp}"),
             (".include ../cells/dickson2.spice", f".include {cell}"),
             (".include rect_start.sp", f".include {START}")]
    for old, new in swaps:
        if old not in text:
            raise RuntimeError(f"{deck.name} holds no '{old}'")
        text = text.replace(old, new)
    head, tail = text.rsplit("\n.end", 1)
    return f"{head}\n.param pin_dbm={pin_dbm:g} rload={rload:g}\n.end{tail}"


def value(log, name):
    found = re.search(rf"^{re.escape(name)} = {NUMBER}\s*$", log, re.MULTILINE)
    return float(found.group(1)) if found else None


def run_one(step, deck, cell, corner, pin_dbm, rload, rout):
    """Run the deck once in its own folder and return the row."""
    folder = WORK / f"{step}_{cell.stem}_{corner}_{pin_dbm:+g}dbm_{rload:g}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "rect.sp").write_text(deck_text(deck, cell, corner, pin_dbm, rload, rout))

    # Keep the log of a run that crashed, for a failed row
    try:
        log, crashed = run_deck(folder / "rect.sp", kit=True).log, False
    except NgspiceError as error:
        log, crashed = error.log, True

    row = dict(step=step, cell=cell.stem, corner=corner, pin_dbm=pin_dbm, rload=rload,
               folder=str(folder), command=COMMAND,
               deck=str(deck.relative_to(ROOT)) + ("" if rout == "3k" else f" (rout={rout})"))
    return judge(row, log, crashed)


def judge(row, log, crashed):
    """The row with the figures of a log and its status."""
    # Collect the figures
    search = re.search(rf"^s_search runs = {NUMBER} vp = {NUMBER}", log, re.MULTILINE)
    if search:
        row["runs"] = int(float(search.group(1)))
        row["vp"] = float(search.group(2))
    for name in ["vout_v", "pce_pct", "pabs_error_pct", "settle_error_pct"]:
        row[name] = value(log, name)
    row["d1_vds"] = value(log, "d1.vds_peak_v")
    row["ml1_vds"] = value(log, "ml1.vds_peak_v")
    row["ml1_vgs"] = value(log, "ml1.vgs_peak_v")
    row["ml1_vgd"] = value(log, "s_ml1_vgd_peak_v")
    for kind in ["vds", "vgs"]:
        peaks = {device: value(log, f"{device}.{kind}_peak_v")
                 for device in ["d1", "d2", "d3", "d4", "ml1"]}
        if None not in peaks.values():
            worst = max(peaks, key=peaks.get)
            row[f"{kind}_worst"] = f"{worst} {peaks[worst]:.3f}"

    # Judge the run itself, not the design
    needed = ["runs", "vout_v", "pce_pct", "pabs_error_pct", "settle_error_pct", "d1_vds"]
    if crashed or ERROR_LINE.search(log) or any(row.get(name) is None for name in needed):
        row["status"] = "failed"
    elif abs(row["pabs_error_pct"]) > 1:
        row["status"] = "off target"
    elif not row["settle_error_pct"] <= 0.2:
        row["status"] = "unsettled"
    else:
        row["status"] = "ok"
    return row


def show(row):
    def number(name, digits):
        item = row.get(name)
        return "-" if item is None else f"{item:.{digits}f}"
    return (f"{row['step']} {row['cell']} {row['corner']} {row['pin_dbm']:+g} dBm "
            f"{row['rload']:g}: vp {number('vp', 4)} vout {number('vout_v', 3)} "
            f"pce {number('pce_pct', 2)} d1 {number('d1_vds', 3)} ml1 {number('ml1_vds', 3)} "
            f"pabs {number('pabs_error_pct', 2)} settle {number('settle_error_pct', 3)} "
            f"runs {row.get('runs', '-')} {row['status']}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", help="label of the study step")
    parser.add_argument("--deck", type=Path, default=ROOT / "benches" / "rect.sp")
    parser.add_argument("--cells", type=Path, nargs="+", required=True)
    parser.add_argument("--runs", nargs="+", required=True,
                        help="corner:pin_dbm:rload, e.g. ff:0:10e3")
    parser.add_argument("--rout", default="3k",
                        help="Rout estimate behind the run length, 3k in the bench")
    args = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        sys.exit("run: PDK_ROOT is not set")

    # List the jobs
    jobs = []
    for cell in args.cells:
        for item in args.runs:
            corner, pin_dbm, rload = item.split(":")
            if corner not in CORNERS:
                sys.exit(f"run: unknown corner {corner}")
            jobs.append((args.step, args.deck.resolve(), cell.resolve(), corner,
                         float(pin_dbm), float(rload), args.rout))
    print(f"running {len(jobs)} benches, two at a time", flush=True)

    # Run two at a time and keep every row
    new_file = not RESULTS.exists()
    with open(RESULTS, "a", newline="") as handle, \
            concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        if new_file:
            writer.writeheader()
        for row in pool.map(lambda job: run_one(*job), jobs):
            print(show(row), flush=True)
            writer.writerow(row)
            handle.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
