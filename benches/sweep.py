#!/usr/bin/env python3
"""Sweep the load of blocks at a fixed available power from a 50 Ohm port."""

import argparse
import csv
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import fields
from pathlib import Path

from allstagesizer import SizeError, load
from allstagesizer.rectifier import Rectifier
from allstagesizer.sizing import SizerError, printed_number
from allstagesizer.spice import NgspiceError, Run, run_deck, with_params
from allstagesizer.trends import SETTLED_PCT, VDS_LIMIT, file_digest

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches/sweep.sp"
FIGURES = ("sweep_runs", "sweep_window", "vout_v", "pabs_uw", "pav_uw", "pce_pct", "settle_error_pct", "rfin_peak_v")
FIGURE_LINE = re.compile(r"^(?:(\w+)\.)?(\w+) = (\S+)[ \t]*$", re.MULTILINE)
END_LINE = re.compile(r"^sweep_end(.*)$", re.MULTILINE)
COLUMNS = ("case", "stages", "rload_ohm", "vout_v", "pabs_uw", "pav_uw", "pce_pct", "settle_error_pct", "runs",
           "rfin_peak_v", "vds_peak_v", "vds_peak_device", "over_limit")


class SweepError(SizerError):
    """A sweep that cannot be run or read. The message names the case or the deck."""


class BareChain(Rectifier):
    """The diode chain and capacitors of a block without its limiter, as the reference compared stage counts."""

    def elements(self):
        return [element for element in super().elements() if element.role != "limiter"]

    @property
    def limiter_nodes(self):
        return []

    def schematic_text(self):
        _, rest = super().schematic_text().split("\n", 1)
        return f"* {self.name}: {self.stages}-stage Dickson chain without a limiter\n{rest}"


def bare_chain(rectifier, stages):
    """The chain of a block's diode and capacitor sizes in a number of stages, named chainN."""
    values = {field.name: getattr(rectifier, field.name) for field in fields(rectifier)}
    values.update(name=f"chain{stages}", stages=stages, bodies=("VSS",) * (2 * stages))
    return BareChain(**values).check()


def loads(low, high, count):
    """Loads spaced evenly in log from low to high, both ends included."""
    if not 0 < low < high or count < 2:
        raise SweepError(f"the loads need 0 < {low:g} < {high:g} and at least 2 points, not {count}")
    step = math.log(high / low) / (count - 1)
    return [low * math.exp(step * index) for index in range(count - 1)] + [high]


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def commit_line():
    """The commit of the project, and whether the work tree held changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not a git work tree"
    return f"{head}, work tree with uncommitted changes" if dirty else head


def start_text(rectifier, ends):
    """Pre-charge of a point: zero for the first load, else the settled nodes of the load below."""
    names = rectifier.start_names()[1:]
    values = ends if ends is not None else [0.0] * len(names)
    if len(values) != len(names):
        raise SweepError(f"{rectifier.name}: {len(values)} end values for the nodes {', '.join(names)}")
    lines = ["* sweep start of one load, written by benches/sweep.py", ".param vp_start=0"]
    lines += [f".param {name}_start={value:.6g}" for name, value in zip(names, values)]
    return "\n".join(lines) + "\n"


def read_run(log, deck, devices, nodes):
    """The figures, the peak Vds of every MOS and the end value of every restart node of one run."""
    figures, peaks = {}, {}
    for device, name, text in FIGURE_LINE.findall(log):
        if (not device and name not in FIGURES) or (device and name != "vds_peak_v"):
            continue
        value = printed_number(deck, f"{device + '.' if device else ''}{name}", text)
        place, key = (peaks, device) if device else (figures, name)
        if key in place:
            raise SweepError(f"{deck}: {device + '.' if device else ''}{name} printed twice")
        place[key] = value
    if missing := [name for name in FIGURES if name not in figures]:
        raise SweepError(f"{deck}: no {', '.join(missing)}")
    if sorted(peaks) != sorted(devices):
        raise SweepError(f"{deck}: vds_peak_v printed for {', '.join(sorted(peaks)) or 'no device'}, "
                         f"not {', '.join(sorted(devices))}")

    # End values for the next load's start
    ends = END_LINE.findall(log)
    if len(ends) != 1:
        raise SweepError(f"{deck}: {len(ends)} sweep_end lines, not one")
    pairs = re.findall(r"(\S+) = (\S+)", ends[0])
    if [name for name, _ in pairs] != nodes:
        raise SweepError(f"{deck}: sweep_end names {[name for name, _ in pairs]}, not {nodes}")
    values = [printed_number(deck, f"sweep_end {name}", value) for name, value in pairs]
    return figures, peaks, values


def run_names(rectifier):
    """The MOS devices whose peaks a run prints, and the nodes of its sweep_end line."""
    return ([element.name.lower() for element in rectifier.mosfets()],
            ["vout", *(f"xdut.{node}" for node in rectifier.inner_nodes)])


def run_point(place, rectifier, cell, params, ends, resume, names=None):
    """One deck of a load in a folder of its own, or the log of the same deck where it ran before.

    names are those of run_names, passed in by a sweep so that its loads do not derive them again.
    """
    place.mkdir(parents=True, exist_ok=True)
    start, deck, log = place / "start.sp", place / "sweep.sp", place / "sweep_1.log"
    start_lines = start_text(rectifier, ends)
    lines = rectifier.bench_text(body=str(BODY), cell=str(Path(cell).resolve()), start=str(start))
    text = with_params(lines, params)
    devices, nodes = names or run_names(rectifier)

    # Take a finished log of the same deck and start
    if resume and all(path.is_file() for path in (start, deck, log)):
        if start.read_text() == start_lines and deck.read_text() == text:
            try:
                run = Run(deck, log.read_text(errors="replace")).check()
                return (*read_run(run.log, deck, devices, nodes), True)
            except (NgspiceError, SweepError):
                pass

    start.write_text(start_lines)
    deck.write_text(text)
    run = run_deck(deck, kit=True).check()
    return (*read_run(run.log, deck, devices, nodes), False)


def sweep_case(name, rectifier, cell, points, pav_dbm, folder, resume=False, again=2):
    """Run one case from the least load up, each load starting from the settled nodes of the last.

    A load still unsettled after the bench's runs goes on from its own end nodes and windows, again
    times at most, with RFIN restarting from 0 V.
    """
    ends, window, rows, names = None, 0, [], run_names(rectifier)
    for index, rload in enumerate(points):
        place = folder / name / f"load_{index:02d}"
        params = {"rload": f"{rload:.6g}", "pav_dbm": f"{pav_dbm:g}", "window_start": window}
        begun = time.monotonic()
        figures, peaks, ends, reused = run_point(place, rectifier, cell, params, ends, resume, names)
        runs = int(figures["sweep_runs"])
        for more in range(1, again + 1):
            if figures["settle_error_pct"] <= SETTLED_PCT:
                break
            params = {**params, "window_start": int(figures["sweep_window"])}
            figures, peaks, ends, reused = run_point(place / f"again_{more}", rectifier, cell, params, ends, resume,
                                                      names)
            runs += int(figures["sweep_runs"])
        figures["sweep_runs"] = runs
        window = int(figures["sweep_window"])
        row = point_row(name, rectifier.stages, rload, figures, peaks)
        rows.append(row)
        flag = f", over {VDS_LIMIT} V" if row["over_limit"] else ""
        print(f"{name} at {rload:.4g} Ohm: Vout {figures['vout_v']:.4g} V, PCE {figures['pce_pct']:.3g} %, "
              f"{figures['pabs_uw']:.4g} uW absorbed, {row['runs']} runs, peak Vds {row['vds_peak_v']} V on "
              f"{row['vds_peak_device'].upper()}{flag}, {'from the last run' if reused else f'{time.monotonic() - begun:.0f} s'}",
              flush=True)
    return rows


def point_row(name, stages, rload, figures, peaks):
    """The table row of one load, with the greatest peak Vds and whether it lies above the limit."""
    device = max(peaks, key=peaks.get)
    return {"case": name, "stages": stages, "rload_ohm": f"{rload:.6g}",
            **{key: f"{figures[key]:.6g}" for key in FIGURES if not key.startswith("sweep_")},
            "runs": int(figures["sweep_runs"]), "vds_peak_v": f"{peaks[device]:.6g}",
            "vds_peak_device": device, "over_limit": int(peaks[device] > VDS_LIMIT)}


def write_table(path, title, command, commit, sources, rows):
    """The sweep table with its title, command, commit and a digest of every file that it was made from.

    commit is the commit line of the work tree as the sweep began, before this table or another
    sweep's table was written into it.
    """
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# {title}\n# Generated by benches/sweep.py; do not edit.\n# command: {command}\n"
                     f"# commit: {commit}\n")
        for source in sources:
            stream.write(f"# digest: {file_digest(source)} {relative(source)}\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {path}", flush=True)


def write_plot(path, title, rows):
    """Vout and PCE against the load, one line a case."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 7))
    for case in dict.fromkeys(row["case"] for row in rows):
        mine = [row for row in rows if row["case"] == case]
        loads = [float(row["rload_ohm"]) for row in mine]
        top.plot(loads, [float(row["vout_v"]) for row in mine], marker="o", label=case)
        bottom.plot(loads, [float(row["pce_pct"]) for row in mine], marker="o", label=case)
    top.set_ylabel("Vout (V)")
    bottom.set_ylabel("PCE over absorbed power (%)")
    bottom.set_xlabel("RLoad (Ohm)")
    bottom.set_xscale("log")
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend()
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"wrote {path}", flush=True)


def cases_of(arguments):
    """(name, rectifier, netlist) of each case, and the files that the table's digests cover."""
    cases, sources = [], []
    if arguments.set == "extracted":
        for design in arguments.designs:
            rectifier = load(design)
            cell = ROOT / "build/extracted" / f"{rectifier.name}.spice"
            if not cell.is_file():
                raise SweepError(f"{cell}: no extracted netlist; run make {relative(cell)}")
            cases.append((rectifier.name, rectifier, cell))
            sources += [design, cell]
        return cases, sources
    if len(arguments.designs) != 1:
        raise SweepError("the chains take the sizes of exactly one design file")
    base = load(arguments.designs[0])
    sources.append(arguments.designs[0])
    for stages in arguments.stages:
        chain = bare_chain(base, stages)
        cell = chain.write_schematic(arguments.folder / f"{chain.name}.spice")
        cases.append((chain.name, chain, cell))
        sources.append(cell)
    return cases, sources


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("set", choices=("extracted", "chains"),
                        help="the blocks on their extracted netlists, or chains of one design's sizes "
                             "without a limiter on the schematic")
    parser.add_argument("designs", type=Path, nargs="+", help="design files, such as designs/dickson2.toml")
    parser.add_argument("--stages", type=int, nargs="+", default=[1, 2, 3], help="stage counts of the chains")
    parser.add_argument("--points", type=int, default=13, help="loads, spaced evenly in log (at least 12)")
    parser.add_argument("--low", type=float, default=1e3, help="least load in Ohm")
    parser.add_argument("--high", type=float, default=10e6, help="greatest load in Ohm, the open-circuit point")
    parser.add_argument("--pav-dbm", type=float, default=0.0, help="available power of the 50 Ohm port")
    parser.add_argument("--workers", type=int, default=1, help="cases at once, one ngspice thread each")
    parser.add_argument("--folder", type=Path, help="run folder (default: build/sweeps/SET)")
    parser.add_argument("--csv", type=Path, required=True, help="table to write")
    parser.add_argument("--plot", type=Path, help="PNG of Vout and PCE against the load")
    parser.add_argument("--again", type=int, default=2, help="decks more for a load still unsettled")
    parser.add_argument("--netlists", action="store_true", help="write the chain netlists into the run folder and stop")
    parser.add_argument("--resume", action="store_true",
                        help="take the log of every deck that ran before in the run folder unchanged")
    arguments = parser.parse_args(argv)
    arguments.folder = (arguments.folder or ROOT / "build/sweeps" / arguments.set).resolve()
    commit = commit_line()

    try:
        if arguments.points < 12 or arguments.workers < 1 or arguments.again < 0:
            raise SweepError("a sweep takes at least 12 loads, 1 worker and 0 or more decks again")
        points = loads(arguments.low, arguments.high, arguments.points)
        arguments.folder.mkdir(parents=True, exist_ok=True)
        cases, sources = cases_of(arguments)
        if arguments.netlists:
            print("wrote " + ", ".join(relative(cell) for _, _, cell in cases), flush=True)
            return 0
        print(f"sweeping {', '.join(name for name, _, _ in cases)} over {len(points)} loads from "
              f"{points[0]:g} to {points[-1]:g} Ohm at {arguments.pav_dbm:g} dBm available, "
              f"{arguments.workers} at a time", flush=True)
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            jobs = [pool.submit(sweep_case, name, rectifier, cell, points, arguments.pav_dbm, arguments.folder,
                                arguments.resume, arguments.again) for name, rectifier, cell in cases]
            rows = [row for job in jobs for row in job.result()]
    except (SizeError, SizerError, NgspiceError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    title = (f"RLoad sweep of the {'extracted blocks' if arguments.set == 'extracted' else 'chains without a limiter'}"
             f" at {arguments.pav_dbm:g} dBm available from a 50 Ohm port, tt")
    command = "python3 benches/sweep.py " + " ".join(argv if argv is not None else sys.argv[1:])
    write_table(arguments.csv, title, command, commit, sources, rows)
    if arguments.plot:
        write_plot(arguments.plot, title, rows)
    if flagged := [row for row in rows if row["over_limit"]]:
        print(f"{len(flagged)} points with a peak Vds above {VDS_LIMIT} V: "
              + ", ".join(f"{row['case']} at {float(row['rload_ohm']):.4g} Ohm" for row in flagged), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
