#!/usr/bin/env python3
"""Step a limited block between the amplitudes of two powers and time how its output settles."""

import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from allstagesizer import SizeError, load
from allstagesizer.sizing import bench_figures, corner_body, load_specification, point_deck
from allstagesizer.spice import run_decks, with_params
from allstagesizer.starts import start_values

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "limiter_step.sp"
RECT = ROOT / "benches" / "rect.sp"
F_RF = 2.45e9

# Band of the settling times, as the settled rows of the specification
BAND_PCT = 0.2

# Window of the final value in output time constants, as the rect bench's window_tau and window_min
WINDOW_TAU = 0.5
WINDOW_MIN = 8

# Runs of each case
# The continuous run steps up and back. Each restart runs at the high amplitude, from the end of the
# continuous run's low segment (a step as the search takes it) or of its high one (a run again at the
# amplitude that it landed on), from the chain's nodes alone or from the limiter's nodes too.
SEGMENTS = ("first", "up", "back")
RESTARTS = {"step": (1, False), "step_held": (1, True), "again": (2, False), "again_held": (2, True)}
COLUMNS = ("corner", "rload", "run", "vp_low_v", "vp_high_v", "tau_ns", "vout_tau", "lg_tau", "n1_tau",
           "vout_v", "lg_v", "n1_amplitude_v")


class StepError(RuntimeError):
    pass


@dataclass
class Settling:
    """Settling of one per-period series to the band around its final value, in output time constants.

    tau is None where the final window itself spans more than the band, so the run ended unsettled.
    """

    tau: float | None
    final: float


def period_series(time, values, start, count, period):
    """Mean and half peak-to-peak of a waveform over each of count whole periods from start."""
    edges = start + period * numpy.arange(count + 1)
    if edges[0] < time[0] - 1e-3 * period or edges[-1] > time[-1] + 1e-3 * period:
        raise StepError(f"the waveform from {time[0]:.4g} s to {time[-1]:.4g} s does not cover "
                        f"{count} periods from {start:.4g} s")

    # Integrate by the trapezoid rule and read the integral at each edge
    area = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (values[1:] + values[:-1]) / 2)))
    means = numpy.diff(numpy.interp(edges, time, area)) / period

    # Peak to peak from the points inside each period and the values at its edges
    at_edges = numpy.interp(edges, time, values)
    index = numpy.searchsorted(time, edges)
    swings = numpy.empty(count)
    for period_index in range(count):
        inside = values[index[period_index]:index[period_index + 1]]
        ends = at_edges[period_index:period_index + 2]
        swings[period_index] = (max(inside.max(initial=ends.max()), ends.max())
                                - min(inside.min(initial=ends.min()), ends.min())) / 2
    return means, swings


def settling(series, periods_per_tau, band_pct=BAND_PCT):
    """The time from the first period to the first one after which every period lies within the band.

    The final value is the mean of the last window of the series, half an output time constant
    and at least WINDOW_MIN periods.
    """
    series = numpy.asarray(series, dtype=float)
    if series.size == 0 or not numpy.all(numpy.isfinite(series)):
        raise StepError("a series to time is empty or holds a value that is not a finite number")
    window = max(WINDOW_MIN, math.ceil(WINDOW_TAU * periods_per_tau))
    if series.size < 2 * window:
        raise StepError(f"a series of {series.size} periods is shorter than two windows of {window}")
    final = float(series[-window:].mean())
    band = band_pct / 100 * abs(final)
    outside = numpy.abs(series - final) > band
    if outside[-window:].any():
        return Settling(None, final)
    late = numpy.nonzero(outside)[0]
    first_inside = int(late[-1]) + 1 if late.size else 0
    return Settling(first_inside / periods_per_tau, final)


def output_tau(rectifier, rload):
    """The output time constant that the rect bench sets its run length from, Cout times RLoad parallel Rout."""
    rout = rectifier.output_resistance_ohm
    return rectifier.output_capacitor.farad * rload * rout / (rload + rout)


def step_deck(rectifier, place, title, cell, body, starts, params):
    """One run of the step bench in its own folder."""
    import jinja2

    place.mkdir(parents=True, exist_ok=True)
    vectors = ["v(rfin)", "v(vout)", *(f"v(xdut.{node})" for node in rectifier.inner_nodes)]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "allstagesizer" / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = environment.get_template("step.sp.j2").render(rectifier=rectifier, title=title, cell=cell,
                                                         body=body, starts=starts, vectors=vectors)
    deck = place / "step.sp"
    deck.write_text(with_params(text, params))
    return deck


def read_run(run, rectifier):
    """Time and every node of a finished step run, by node name."""
    names = ["rfin", "vout", *rectifier.inner_nodes]
    vectors = [f"v({name})" if name in ("rfin", "vout") else f"v(xdut.{name})" for name in names]
    found = run.check().vectors("step.raw", ["time", *vectors])
    return {name: numpy.asarray(found[vector], dtype=float)
            for name, vector in zip(["time", *names], ["time", *vectors])}


def segment_row(waves, start, count, periods_per_tau):
    """Settling of Vout, lg and the amplitude of n1 over count periods from start."""
    period = 1 / F_RF
    vout, _ = period_series(waves["time"], waves["vout"], start, count, period)
    lg, _ = period_series(waves["time"], waves["lg"], start, count, period)
    _, n1 = period_series(waves["time"], waves["n1"], start, count, period)
    found = {name: settling(series, periods_per_tau) for name, series in (("vout", vout), ("lg", lg), ("n1", n1))}
    return {"vout_tau": found["vout"].tau, "lg_tau": found["lg"].tau, "n1_tau": found["n1"].tau,
            "vout_v": found["vout"].final, "lg_v": found["lg"].final, "n1_amplitude_v": found["n1"].final}


def nodes_at(waves, names, time):
    """The value of each named node at one time."""
    return [(name if name == "vout" else f"xdut.{name}", float(numpy.interp(time, waves["time"], waves[name])))
            for name in names]


def shown(value):
    return "not settled" if value is None else f"{value:.2f}"


def table_lines(rows):
    head = ("Corner", "RLoad", "Run", "Vp low to high (V)", "Tau (ns)", "Vout (tau)", "lg (tau)", "n1 amplitude (tau)",
            "Vout (V)", "lg (V)", "n1 amplitude (V)")
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['rload'] / 1e3:g} kOhm | {row['run']} | {row['vp_low_v']:.4f} to "
                     f"{row['vp_high_v']:.4f} | {row['tau_ns']:.1f} | {shown(row['vout_tau'])} | "
                     f"{shown(row['lg_tau'])} | {shown(row['n1_tau'])} | {row['vout_v']:.4f} | {row['lg_v']:.4f} | "
                     f"{row['n1_amplitude_v']:.4f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", type=Path, help="the design file, such as designs/dickson2.toml")
    parser.add_argument("--cell", type=Path, help="netlist to run, such as build/extracted/dickson2.spice "
                                                  "(default: the schematic that the design gives)")
    parser.add_argument("--start", type=Path, help="start table of the rect bench (default: benches/NAME/start.sp)")
    parser.add_argument("--limits", type=Path, help="specification whose corners to run "
                                                    "(default: signoff/NAME.limits.toml)")
    parser.add_argument("--corners", nargs="+", help="only these corners of the specification")
    parser.add_argument("--loads", type=float, nargs="+", default=[10e3, 100e3], help="loads in Ohm")
    parser.add_argument("--low-dbm", type=float, default=0.0, help="power of the low amplitude")
    parser.add_argument("--high-dbm", type=float, default=3.0, help="power of the high amplitude")
    parser.add_argument("--segment-tau", type=float, default=12.0,
                        help="length of each amplitude of a run in output time constants")
    parser.add_argument("--workers", type=int, default=1, help="runs at once, one ngspice thread each")
    parser.add_argument("--folder", type=Path, help="run folder (default: build/limiter_step/NAME)")
    parser.add_argument("--csv", type=Path, help="table to write (default: FOLDER/step.csv)")
    arguments = parser.parse_args(argv)

    try:
        rectifier = load(arguments.design)
        if "lg" not in rectifier.inner_nodes:
            raise StepError(f"{rectifier.name} has no limiter gate lg to time")
        specification = load_specification(arguments.limits or ROOT / "signoff" / f"{rectifier.name}.limits.toml")
        corners = [specification.corners[name] for name in arguments.corners or specification.corners
                   if name in specification.corners]
        if arguments.corners and len(corners) != len(arguments.corners):
            raise StepError(f"a corner of {' '.join(arguments.corners)} is not in the specification")
        cell = (arguments.cell or ROOT / "cells" / f"{rectifier.name}.spice").resolve()
        start = (arguments.start or ROOT / "benches" / rectifier.name / "start.sp").resolve()
        for path in (cell, start):
            if not path.is_file():
                raise StepError(f"no file at {path}")
        if "PDK_ROOT" not in os.environ:
            raise StepError("PDK_ROOT is not set")
        if arguments.workers < 1 or arguments.segment_tau < 4 or min(arguments.loads) <= 0:
            raise StepError("--workers must be 1 or more, --segment-tau 4 or more and every load positive")
        folder = (arguments.folder or ROOT / "build" / "limiter_step" / rectifier.name).resolve()
        cases = [(corner, rload) for corner in corners for rload in arguments.loads]

        # Land the rect bench at both powers of every case
        print(f"landing the rect bench of {rectifier.name} on {cell} at {2 * len(cases)} points, "
              f"{arguments.workers} at a time", flush=True)
        rect = RECT.read_text()
        decks = [point_deck(rectifier, folder / "rect", corner, power, rload, cell, start, rect)
                 for corner, rload in cases for power in (arguments.low_dbm, arguments.high_dbm)]
        runs = run_decks(decks, workers=arguments.workers, kit=True)
        devices = [element.name.lower() for element in rectifier.mosfets()]
        landings = []
        for deck, run in zip(decks, runs):
            figures = bench_figures(run.check().log, deck, devices)
            values = start_values(run.log, rectifier.start_names(), str(deck))
            print(f"{deck.parent.name}: vp {figures['vp_v']:.6g} V, power {figures['pabs_error_pct']:+.3f} %, "
                  f"settled to {figures['settle_error_pct']:.3g} %", flush=True)
            landings.append((figures["vp_v"], dict(zip(rectifier.start_names()[1:], values[1:]))))

        # Run each case up and back from its landing at the low power
        steps, plans = [], []
        for index, (corner, rload) in enumerate(cases):
            place = folder / f"{corner['name']}_{rload:g}"
            place.mkdir(parents=True, exist_ok=True)
            body = place / "body.sp"
            body.write_text(corner_body(corner, BODY.read_text()))
            (vp_low, low_nodes), (vp_high, _) = landings[2 * index], landings[2 * index + 1]
            tau = output_tau(rectifier, rload)
            count = math.ceil(arguments.segment_tau * tau * F_RF)
            starts = [("vout" if name == "vout" else f"xdut.{name}", value) for name, value in low_nodes.items()]
            params = {"rload": f"{rload:g}", "vp_low": f"{vp_low:.6g}", "vp_high": f"{vp_high:.6g}",
                      "n_low": count, "n_high": count, "n_back": count}
            steps.append(step_deck(rectifier, place / "continuous", "up and back", cell, body, starts, params))
            plans.append((corner, rload, vp_low, vp_high, tau, count, place, body))
        print(f"stepping {len(steps)} cases up and back, {arguments.workers} at a time", flush=True)
        continuous = run_decks(steps, workers=arguments.workers, kit=True)

        # Restart each case at the high amplitude from the end of its low segment
        rows, restarts = [[] for _ in cases], []
        for case, (run, (corner, rload, vp_low, vp_high, tau, count, place, body)) in enumerate(zip(continuous, plans)):
            waves = read_run(run, rectifier)
            per_tau = tau * F_RF
            for segment_index, segment in enumerate(SEGMENTS):
                rows[case].append({"corner": corner["name"], "rload": rload, "run": f"continuous, {segment}",
                             "vp_low_v": vp_low, "vp_high_v": vp_high, "tau_ns": tau * 1e9,
                             **segment_row(waves, segment_index * count / F_RF, count, per_tau)})
            params = {"rload": f"{rload:g}", "vp_low": f"{vp_high:.6g}", "vp_high": f"{vp_high:.6g}",
                      "n_low": count, "n_high": 0, "n_back": 0}
            for restart, (segments, held) in RESTARTS.items():
                names = ["vout", *rectifier.chain[1:-1], *(rectifier.limiter_nodes if held else [])]
                restarts.append(step_deck(rectifier, place / restart, f"{restart} at the high amplitude", cell, body,
                                          nodes_at(waves, names, segments * count / F_RF), params))
        print(f"restarting {len(restarts)} runs at the high amplitude, {arguments.workers} at a time", flush=True)
        for index, run in enumerate(run_decks(restarts, workers=arguments.workers, kit=True)):
            corner, rload, vp_low, vp_high, tau, count, *_ = plans[index // len(RESTARTS)]
            rows[index // len(RESTARTS)].append({"corner": corner["name"], "rload": rload,
                                                 "run": list(RESTARTS)[index % len(RESTARTS)],
                         "vp_low_v": vp_high, "vp_high_v": vp_high, "tau_ns": tau * 1e9,
                         **segment_row(read_run(run, rectifier), 0.0, count, tau * F_RF)})
    except (SizeError, OSError, RuntimeError) as error:
        print(f"limiter_step: {error}", file=sys.stderr)
        return 1

    rows = [row for case in rows for row in case]
    path = arguments.csv or folder / "step.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print("\n".join(table_lines(rows)))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
