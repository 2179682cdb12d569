#!/usr/bin/env python3
"""Characterise the diode-connected sg13_lv_nmos at every corner and write its table and plot."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from allstagesizer.model import parse_table  # noqa: E402
from allstagesizer.spice import NgspiceError, run_decks  # noqa: E402

DECK = ROOT / "characterisation" / "diode.sp"
TABLE = ROOT / "characterisation" / "diode_table.toml"
PLOT = ROOT / "doc" / "diode_iv.png"

# Corners of the specification, as (MOS library, temperature)
CORNERS = {
    "tt": ("mos_tt", 27),
    "ff": ("mos_ff", 27),
    "ss": ("mos_ss", 27),
    "hot": ("mos_tt", 125),
    "cold": ("mos_tt", -40),
}

# Points of the table
FORWARD_VOLTS = [round(0.025 * step, 3) for step in range(1, 53)]
SOURCE_VOLTS = [round(0.25 * step, 2) for step in range(1, 13)]
REVERSE_VOLTS = [0.1] + [round(0.25 * step, 2) for step in range(1, 13)]
DRAIN_VOLTS = [0.5, 1.0, 1.5, 2.0, 2.5]
FINGERS = 2

# Threshold current, 100 nA times W/L, and the series-resistance fit window above it
THRESHOLD_A = 100e-9
SERIES_FROM_V = 0.3

# Device shown in the plot, as (finger width, length)
PLOT_SIZE = (25.0, 0.13)

# Corners run at once
WORKERS = 2

# Columns of the raw files. ngspice's write names a DC sweep's scale v(v-sweep) and wraps a let
# vector in v() or i() by its type.
FORWARD = ("v(v-sweep)", "v(fs)", "i(id)")
CATHODE = ("v(v-sweep)", "i(id)")
SHUNT = ("v(v-sweep)", "v(sd)", "i(id)")
LINEAR = ("v(v-sweep)", "i(id)")


class CharacteriseError(RuntimeError):
    """A run that failed or printed less than the table needs."""


# Runs

def deck_text(corner):
    """The deck with the corner's library and temperature."""
    library, temperature = CORNERS[corner]
    text = DECK.read_text()
    for old, new in ((".lib cornerMOSlv.lib mos_tt", f".lib cornerMOSlv.lib {library}"),
                     (".temp 27", f".temp {temperature}")):
        if old not in text:
            raise CharacteriseError(f"{DECK.name} holds no '{old}'")
        text = text.replace(old, new, 1)
    return text


def run_corners(work):
    """Run the deck once per corner, each in its own folder, and return the checked runs."""
    decks = []
    for corner in CORNERS:
        folder = work / corner
        folder.mkdir(parents=True)
        (folder / "diode.sp").write_text(deck_text(corner))
        decks.append(folder / "diode.sp")
    runs = dict(zip(CORNERS, run_decks(decks, workers=WORKERS, kit=True)))
    for corner, run in runs.items():
        run.check()
        print(f"{corner}: ran in {run.deck.parent}", flush=True)
    return runs


def version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    found = re.search(r"ngspice-\S+", result.stdout)
    return found.group(0) if found else "ngspice"


# Reading the runs

def read_columns(run, name, traces):
    """Rows of a raw file that the deck wrote, one column per trace."""
    vectors = run.vectors(name, traces)
    return [[float(value) for value in row] for row in zip(*(vectors[trace] for trace in traces))]


def read_log(run):
    """Sizes, settings and capacitance lines that the deck echoed."""
    log = run.log
    sizes = {int(index): (float(width), float(length))
             for index, width, length in re.findall(r"^size (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE)}
    settings = dict(re.findall(r"^(anode_source|linear_drain|frequency) (\S+)\s*$", log, re.MULTILINE))
    capacitances = {}
    for line in re.findall(r"^cap (.+)$", log, re.MULTILINE):
        index, *values = line.split()
        capacitances.setdefault(int(float(index)), []).append([float(value) for value in values])
    if not sizes or len(settings) != 3:
        raise CharacteriseError(f"{run.deck}: the log lacks its size or setting lines")
    return sizes, {name: float(value) for name, value in settings.items()}, capacitances


# Curve arithmetic

def interpolate(x, xs, ys):
    """Linear interpolation on rising xs, held at the ends."""
    if x <= xs[0]:
        return ys[0]
    for index in range(1, len(xs)):
        if x <= xs[index]:
            weight = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + weight * (ys[index] - ys[index - 1])
    return ys[-1]


def voltage_at(current, volts, currents):
    """First voltage at which a rising curve reaches a current, log-interpolated."""
    for index in range(1, len(volts)):
        if currents[index] >= current > 0 and currents[index - 1] > 0:
            low, high = math.log(currents[index - 1]), math.log(currents[index])
            weight = (math.log(current) - low) / (high - low) if high > low else 0.0
            return volts[index - 1] + weight * (volts[index] - volts[index - 1])
    raise CharacteriseError(f"the curve never reaches {current:.3g} A")


def log_current(volts, currents, at, what):
    value = interpolate(at, volts, currents)
    if not value > 0:
        raise CharacteriseError(f"{what}: no positive current at {at} V")
    return math.log10(value)


def subthreshold_slope(volts, currents, high_current):
    """Least dV/dlog10(I) below the threshold current, in mV per decade."""
    slopes = [(volts[index + 1] - volts[index]) / math.log10(currents[index + 1] / currents[index])
              for index in range(len(volts) - 1)
              if 0 < currents[index] < currents[index + 1] <= high_current]
    if not slopes:
        raise CharacteriseError("no subthreshold points for the slope")
    return 1e3 * min(slopes)


def series_resistance(gate_volts, currents, drain_volts):
    """Series resistance per um of width from the linear region, as the intercept of R against 1/(Vgs - Vth)."""
    gains = [(currents[index + 1] - currents[index - 1]) / (gate_volts[index + 1] - gate_volts[index - 1])
             for index in range(1, len(gate_volts) - 1)]
    peak = max(range(len(gains)), key=gains.__getitem__) + 1
    threshold = gate_volts[peak] - currents[peak] / gains[peak - 1] - drain_volts / 2
    points = [(1 / (gate - threshold), drain_volts / current)
              for gate, current in zip(gate_volts, currents) if gate >= threshold + SERIES_FROM_V]
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in points)
             / sum((x - mean_x) ** 2 for x, _ in points))
    return mean_y - slope * mean_x


# Extraction of one size

def extract(corner, run, index, finger_width, length, settings, capacitances):
    """Table entry of one size, per um of width."""
    width = FINGERS * finger_width
    what = f"{corner} {finger_width:g}/{length:g} um"
    threshold = THRESHOLD_A / length

    # Forward curves against source level
    levels = {}
    for sweep, source, current in read_columns(run, f"forward_{index}.raw", FORWARD):
        levels.setdefault(round(source, 3), ([], []))
        levels[round(source, 3)][0].append(sweep)
        levels[round(source, 3)][1].append(current / width)
    volts, currents = levels[0.0]
    vth = voltage_at(threshold, volts, currents)
    source_shift = [voltage_at(threshold, *levels[level]) - vth for level in SOURCE_VOLTS]

    # Body on the anode, forward for a negative cathode
    rows = read_columns(run, f"cathode_{index}.raw", CATHODE)
    d1_volts = [-cathode for cathode, _ in reversed(rows) if cathode <= 0]
    d1_currents = [current / width for cathode, current in reversed(rows) if cathode <= 0]
    reverse = [(cathode, -current / width) for cathode, current in rows if cathode >= 0]

    # Shunt threshold against drain voltage, and the slope in saturation. The diode's own
    # curve has no clean subthreshold part on long, wide devices at ff and hot, whose
    # threshold lies below 4 kT/q, where the drain is not yet saturated.
    drains = {}
    for gate, drain, current in read_columns(run, f"shunt_{index}.raw", SHUNT):
        drains.setdefault(round(drain, 3), ([], []))
        drains[round(drain, 3)][0].append(gate)
        drains[round(drain, 3)][1].append(current / width)
    drain_shift = [vth - voltage_at(threshold, *drains[drain]) for drain in DRAIN_VOLTS]
    slope = subthreshold_slope(*drains[DRAIN_VOLTS[0]], threshold)

    # Linear region
    rows = read_columns(run, f"linear_{index}.raw", LINEAR)
    series = series_resistance([gate for gate, _ in rows], [current / width for _, current in rows],
                               settings["linear_drain"])

    # Capacitances per um
    points = capacitances.get(index, [])
    if len(points) != 10:
        raise CharacteriseError(f"{what}: {len(points)} capacitance points, not 10")

    return {
        "finger_width_um": finger_width,
        "length_um": length,
        "vth_v": vth,
        "slope_mv_per_decade": slope,
        "series_ohm_um": series,
        "d1_vth_v": voltage_at(threshold, d1_volts, d1_currents),
        "forward_log10_a_per_um": [log_current(volts, currents, at, what) for at in FORWARD_VOLTS],
        "d1_forward_log10_a_per_um": [log_current(d1_volts, d1_currents, at, what) for at in FORWARD_VOLTS],
        "leakage_log10_a_per_um": [log_current(*zip(*reverse), at, what) for at in REVERSE_VOLTS],
        "source_shift_v": source_shift,
        "drain_shift_v": drain_shift,
        "cathode_f_per_um": [point[2] / width for point in points],
        "anode_f_per_um": [point[3] / width for point in points],
        "across_f_per_um": [point[4] / width for point in points],
        "cathode_volts": [point[0] for point in points],
        "anode_volts": [point[1] for point in points],
    }


def extract_corner(corner, run):
    sizes, settings, capacitances = read_log(run)
    entries = []
    for index in sorted(sizes):
        try:
            entries.append(extract(corner, run, index, *sizes[index], settings, capacitances))
        except CharacteriseError as error:
            raise CharacteriseError(f"{corner}, {sizes[index][0]:g}/{sizes[index][1]:g} um: {error}") from None
    print(f"{corner}: extracted {len(entries)} sizes", flush=True)
    return settings, entries


# Table

def numbers(values, digits):
    return "[" + ", ".join(f"{value:.{digits}f}" for value in values) + "]"


def scientific(values):
    return "[" + ", ".join(f"{value:.4e}" for value in values) + "]"


def table_text(results, ngspice):
    """The table, one block per corner and size."""
    first = results["tt"][1][0]
    settings = results["tt"][0]
    widths = sorted({entry["finger_width_um"] for entry in results["tt"][1]})
    lengths = sorted({entry["length_um"] for entry in results["tt"][1]})
    lines = [
        "# sg13_lv_nmos diode characterisation",
        "# Generated by characterisation/characterise.py from one run of characterisation/diode.sp",
        f"# per corner ({', '.join(CORNERS)}) with {ngspice}; do not edit. Rerun `make characterise`.",
        "# Currents and capacitances are per um of total width, of a device with two fingers.",
        "# Thresholds and shifts are taken at 100 nA times W/L.",
        "",
        'model = "sg13_lv_nmos"',
        f"fingers = {FINGERS}",
        f"frequency_hz = {settings['frequency']:g}",
        f"finger_widths_um = {numbers(widths, 2)}",
        f"lengths_um = {numbers(lengths, 2)}",
        f"forward_volts = {numbers(FORWARD_VOLTS, 3)}",
        f"source_volts = {numbers(SOURCE_VOLTS, 2)}",
        f"reverse_volts = {numbers(REVERSE_VOLTS, 2)}",
        f"drain_volts = {numbers(DRAIN_VOLTS, 2)}",
        f"cathode_volts = {numbers(first['cathode_volts'], 2)}",
        f"anode_volts = {numbers(first['anode_volts'], 2)}",
        f"anode_source_v = {settings['anode_source']:g}",
    ]
    for corner, (library, temperature) in CORNERS.items():
        lines += ["", f"[corner.{corner}]", f'library = "{library}"', f"temperature_c = {temperature}"]
        for entry in results[corner][1]:
            if entry["cathode_volts"] != first["cathode_volts"] or entry["anode_volts"] != first["anode_volts"]:
                raise CharacteriseError(f"{corner}: capacitance bias points differ between sizes")
            lines += [
                "",
                f"[[corner.{corner}.device]]",
                f"finger_width_um = {entry['finger_width_um']:g}",
                f"length_um = {entry['length_um']:g}",
                f"vth_v = {entry['vth_v']:.4f}",
                f"slope_mv_per_decade = {entry['slope_mv_per_decade']:.1f}",
                f"series_ohm_um = {entry['series_ohm_um']:.1f}",
                f"d1_vth_v = {entry['d1_vth_v']:.4f}",
                f"forward_log10_a_per_um = {numbers(entry['forward_log10_a_per_um'], 3)}",
                f"d1_forward_log10_a_per_um = {numbers(entry['d1_forward_log10_a_per_um'], 3)}",
                f"leakage_log10_a_per_um = {numbers(entry['leakage_log10_a_per_um'], 3)}",
                f"source_shift_v = {numbers(entry['source_shift_v'], 4)}",
                f"drain_shift_v = {numbers(entry['drain_shift_v'], 4)}",
                f"cathode_f_per_um = {scientific(entry['cathode_f_per_um'])}",
                f"anode_f_per_um = {scientific(entry['anode_f_per_um'])}",
                f"across_f_per_um = {scientific(entry['across_f_per_um'])}",
            ]
    return "\n".join(lines) + "\n"


# Plot

def plot(runs, path, ngspice):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    finger_width, length = PLOT_SIZE
    width = FINGERS * finger_width
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(11, 4.6))

    # Forward and reverse of D1 at every corner
    for corner, run in runs.items():
        sizes, _, _ = read_log(run)
        index = next(key for key, size in sizes.items() if size == PLOT_SIZE)
        rows = read_columns(run, f"cathode_{index}.raw", CATHODE)
        left.semilogy([-cathode for cathode, _ in rows], [abs(current) / width for _, current in rows],
                      label=corner)
        if corner == "tt":
            levels = {}
            for sweep, source, current in read_columns(run, f"forward_{index}.raw", FORWARD):
                levels.setdefault(round(source, 3), []).append((sweep, current / width))
            for level in (0.0, 0.75, 1.5, 3.0):
                points = [(volts, current) for volts, current in levels[level] if current > 0]
                right.semilogy(*zip(*points), label=f"source at {level:g} V")

    left.set_xlim(-3.0, 1.0)
    left.set_ylim(1e-13, 1e-2)
    left.set_xlabel("anode to cathode voltage (V)")
    left.set_ylabel("|current| per um of width (A/um)")
    left.set_title("Gate, drain and body on the anode (D1)")
    left.legend()
    right.set_xlim(0.0, 1.3)
    right.set_ylim(1e-13, 1e-2)
    right.set_xlabel("anode to cathode voltage (V)")
    right.set_title("Body at 0 V, source raised (D2 to D4), tt")
    right.legend()
    for axes in (left, right):
        axes.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"sg13_lv_nmos as a diode, {FINGERS} fingers of {finger_width:g} um, L = {length:g} um "
                    f"(characterisation/diode.sp, {ngspice}, DC)")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="folder for the run folders (default: a new temporary folder)")
    parser.add_argument("--table", type=Path, default=TABLE, help=f"table to write (default: {TABLE.relative_to(ROOT)})")
    parser.add_argument("--plot", type=Path, default=PLOT, help=f"plot to write (default: {PLOT.relative_to(ROOT)})")
    args = parser.parse_args()

    # Check the plot tools before the runs
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("characterise: matplotlib is missing; install it with pip install -e '.[plot]'", file=sys.stderr)
        return 1
    if "PDK_ROOT" not in os.environ:
        print("characterise: PDK_ROOT is not set", file=sys.stderr)
        return 1

    work = Path(tempfile.mkdtemp(prefix="diode_", dir=args.work))
    ngspice = version()
    print(f"running {DECK.relative_to(ROOT)} at {', '.join(CORNERS)} in {work}, {WORKERS} at a time", flush=True)
    start = time.monotonic()
    try:
        runs = run_corners(work)
        print(f"ran {len(runs)} corners in {time.monotonic() - start:.0f} s", flush=True)
        results = {corner: extract_corner(corner, run) for corner, run in runs.items()}
        text = table_text(results, ngspice)
    except (CharacteriseError, NgspiceError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    # Read the table back before it replaces the committed one
    parse_table(text, "new table")
    args.table.write_text(text)
    print(f"wrote {args.table}", flush=True)
    plot(runs, args.plot, ngspice)
    print(f"wrote {args.plot}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
