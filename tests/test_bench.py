# rect bench on stand-ins and on generated blocks

import dataclasses
import math
import re
from pathlib import Path

import pytest

from allstagesizer import load
from allstagesizer import spice
from allstagesizer.spice import ERROR_LINE, NgspiceError, with_lines, with_params
from allstagesizer.sizing import corner_body
from allstagesizer.starts import CONDITIONS, CORNER_KEY, CornerStart, kit_key, start_text
from scripts import load_script

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "rect.sp"
DESIGN = ROOT / "designs" / "dickson2.toml"
LINES = ROOT / "benches" / "dickson2" / "rect.sp"
TABLE = ROOT / "benches" / "dickson2" / "start.sp"
CASES = Path(__file__).resolve().parent / "cases"

F_RF = 2.45e9
PERIOD = 1 / F_RF
FIGURES = ["pce_pct", "vout_v", "ripple_mv", "pabs_uw", "pabs_error_pct", "pabs_ratio",
           "settle_error_pct"]
PEAKS = ["vds_peak_v", "vgs_peak_v", "vsb_peak_v", "vdb_peak_v", "vgb_peak_v"]
DEVICES = ["d1", "d2", "d3", "d4", "ml1"]

# Run length and search settings pinned for the hand calculations
RUN_LENGTH = {"cout": "5p", "rout": "3k", "lead_tau": 4, "window_tau": 0.5, "window_min": 8,
              "settle_floor": 1e-6, "settle_stuck": 1000, "pabs_tol": 0.003, "slope_start": 4}

# The settling estimate of a single run, which an extension would replace
ONE_RUN = dict(RUN_LENGTH, extend_periods=0)

FIGURE_LINE = re.compile(r"^(?:([a-z]+[0-9]+)\.)?([a-z_]+) = (\S+)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SEARCH_LINE = re.compile(r"^s_search runs = (\S+) vp = (\S+) extended = (\S+)", re.MULTILINE)
FIRST_RUN_LINE = re.compile(r"^s_run 1 vp = (\S+)", re.MULTILINE)
START_LINE = re.compile(r"^s_start (.*)$", re.MULTILINE)


def number(text, what):
    """A finite number printed in a log; nan, inf and garbled text fail."""
    assert NUMBER.fullmatch(text), f"{what} = {text!r} is not a number"
    value = float(text)
    assert math.isfinite(value), f"{what} = {text}"
    return value


class Run:
    """One ngspice run of a generated deck: its log and its figures."""

    def __init__(self, log, run=None):
        self.log = log
        self.run = run
        self.errors = [line for line in log.splitlines() if ERROR_LINE.match(line)]
        self.lines = {}
        for line in log.splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(2) in FIGURES + PEAKS:
                self.lines.setdefault(match.group(2), []).append((match.group(1), match.group(3)))

    def figure(self, name):
        lines = self.lines.get(name, [])
        assert len(lines) == 1, f"{name} printed {len(lines)} times"
        (device, value), = lines
        assert device is None, f"{name} printed for {device}"
        return number(value, name)

    def peak(self, name, device):
        values = [value for prefix, value in self.lines.get(name, []) if prefix == device]
        assert len(values) == 1, f"{device}.{name} printed {len(values)} times"
        return number(values[0], f"{device}.{name}")

    def search_line(self):
        lines = SEARCH_LINE.findall(self.log)
        assert len(lines) == 1, f"{len(lines)} search lines"
        return lines[0]

    def search(self):
        runs, vp, _ = self.search_line()
        return int(number(runs, "runs")), number(vp, "vp")

    def extended(self):
        return int(number(self.search_line()[2], "extended"))

    def first_amplitude(self):
        lines = FIRST_RUN_LINE.findall(self.log)
        assert len(lines) == 1, f"{len(lines)} first run lines"
        return number(lines[0], "vp")

    def report(self, label):
        runs, vp = self.search()
        print(f"{label}: {runs} transients, extended {self.extended()}, vp {vp:.5g} V, "
              f"pabs error {self.figure('pabs_error_pct'):.3g} %, "
              f"settle error {self.figure('settle_error_pct'):.3g} %", flush=True)


DICKSON2 = load(DESIGN)

# The sizes of the second landing, with the shunt at n1, and the start table measured for them, which
# the start-table and refresh cases were written for
N1 = CASES / "dickson2_n1.toml"
N1_SIZES = load(N1)
N1_TABLE = CASES / "dickson2_n1_start.sp"

# The first sizes, which the bench cases and their hand figures were written for
FIRST = CASES / "dickson2_first.toml"
FIRST_SIZES = load(FIRST)


def variant(form=None, stages=None, bodies=None):
    """The first sizes of dickson2 with another limiter form, stage count or diode bodies."""
    rectifier = FIRST_SIZES
    if form:
        rectifier = dataclasses.replace(rectifier, limiter=dataclasses.replace(rectifier.limiter, form=form))
    if stages:
        rectifier = dataclasses.replace(rectifier, stages=stages, bodies=None)
    if bodies:
        rectifier = dataclasses.replace(rectifier, bodies=tuple(bodies))
    return rectifier.check()


def start_table(path, vp, vout=0, rectifier=FIRST_SIZES, **nodes):
    """One start row for every condition; inner nodes not given start at 0 V."""
    values = {"vp": vp, "vout": vout, **nodes}
    assert set(values) <= set(rectifier.start_names())
    path.write_text("* rect bench start values for a stand-in\n.param "
                    + " ".join(f"{name}_start={values.get(name, 0)}" for name in rectifier.start_names()) + "\n")
    return path


def drop_kit_lines(text):
    """The body without the kit, as signoff drops it, and with a corner key of no corner.

    A start table with corner entries reads the kit's key, so a deck without the kit gets
    one of its own that matches no entry, and the table's rows stay in use.
    """
    lines = [line for line in text.splitlines() if not line.lower().startswith(".lib ")]
    return "\n".join([f".param {CORNER_KEY}=0", *lines]) + "\n"


def deck_text(folder, cell, start, params=None, body=None, rectifier=FIRST_SIZES, kit=False, after=""):
    """The generated lines around a copy of the body, with the settings after every other line.

    Stand-in runs drop the kit lines of the body, as signoff does.
    """
    text = body if body is not None else BODY.read_text()
    body_path = folder / "body.sp"
    body_path.write_text(text if kit else drop_kit_lines(text))
    deck = rectifier.bench_text(body=str(body_path), cell=str(cell), start=str(start))
    return with_params(with_lines(deck, after), params or {})


def ngspice(folder, deck, kit=False):
    (folder / "rect.sp").write_text(deck)
    run = spice.run_deck(folder / "rect.sp", kit=kit)
    return Run(run.log, run)


def ngspice_pair(decks, kit=False):
    """Two or more written decks, each in its own folder, two at a time."""
    return [Run(run.log, run) for run in spice.run_decks(decks, workers=2, kit=kit)]


def failed_run(folder, deck, kit=False):
    """A run that ngspice refuses, by its error lines or its exit code."""
    try:
        return ngspice(folder, deck, kit=kit)
    except NgspiceError as error:
        print(f"ngspice refused the deck: {error}")
        return Run(error.log)


def run_deck(folder, cell, start, params=None, **where):
    return ngspice(folder, deck_text(folder, cell, start, params, **where))


def window_times(rload, cout=5e-12, rout=3e3, lead_tau=4, window_tau=0.5, window_min=8):
    """End of the run and window length, as the deck derives them."""
    tau = cout * rload * rout / (rload + rout)
    window = max(window_min, math.ceil(window_tau * tau / PERIOD))
    lead = math.ceil(lead_tau * tau / PERIOD)
    return (lead + 3 * window) * PERIOD, window * PERIOD


def window_means(mean_over, t_end, window):
    return [mean_over(t_end - (3 - index) * window, t_end - (2 - index) * window)
            for index in range(3)]


# Resistive input with source-driven nodes

@pytest.fixture(scope="module")
def sources_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("sources")
    start = start_table(work / "start.sp", vp=0.8, vout=1.0, n1=0.3, n2=0.9, n3=1.2, lg=0.55)
    return run_deck(work, CASES / "rect_sources.spice", start, RUN_LENGTH)


def test_pce_ripple_and_flat_output(sources_run):
    run = sources_run
    assert not run.errors
    runs, vp = run.search()

    # Vp^2/(2*500) = 1 mW gives 1 V; Vout is 1 V with 5 mV of ripple
    assert vp == pytest.approx(1.0, rel=2e-3)
    assert runs > 1
    assert run.figure("pabs_uw") == pytest.approx(1000, rel=3e-3)
    assert run.figure("vout_v") == pytest.approx(1.0, abs=1e-5)
    assert run.figure("ripple_mv") == pytest.approx(10.0, rel=5e-3)
    pabs = run.figure("pabs_uw") * 1e-6
    assert run.figure("pce_pct") == pytest.approx(100 * 1.0**2 / 10e3 / pabs, rel=1e-4)
    assert run.figure("pce_pct") == pytest.approx(10.0, rel=4e-3)
    assert run.figure("pabs_error_pct") == pytest.approx(100 * (pabs / 1e-3 - 1), abs=2e-3)

    # A flat output is settled to the floor of 1e-6
    assert run.figure("settle_error_pct") == pytest.approx(1e-4, rel=1e-3)


# n1 = 0.3 + 0.5 sin, n2 = 0.9, n3 = 1.2 + 0.45 sin, Vout = 1 + 5m sin, lg = 0.55
SOURCE_PEAKS = {
    "vds_peak_v": {"d1": 0.8, "d2": 1.1, "d3": 0.75, "d4": 0.645, "ml1": 1.005},
    "vgs_peak_v": {"d1": 0.8, "d2": 1.1, "d3": 0.75, "d4": 0.645, "ml1": 0.55},
    "vsb_peak_v": {"d1": 0.8, "d2": 0.9, "d3": 1.65, "d4": 1.005, "ml1": 0.0},
    "vdb_peak_v": {"d1": 0.0, "d2": 0.8, "d3": 0.9, "d4": 1.65, "ml1": 1.005},
    "vgb_peak_v": {"d1": 0.0, "d2": 0.8, "d3": 0.9, "d4": 1.65, "ml1": 0.55},
}


def check_peaks(run, expected):
    for name, devices in expected.items():
        for device, value in devices.items():
            assert run.peak(name, device) == pytest.approx(value, rel=3e-3, abs=1e-9), f"{device}.{name}"


def test_peaks_per_device(sources_run):
    # ML1's |Vgs| of 0.55 V is above its |Vgd| of 0.455 V, so Vgs wins
    check_peaks(sources_run, SOURCE_PEAKS)


def test_each_figure_printed_once(sources_run):
    run = sources_run
    for name in FIGURES:
        assert len(run.lines[name]) == 1, name
        assert run.lines[name][0][0] is None, name
    for name in PEAKS:
        devices = [prefix for prefix, _ in run.lines[name]]
        assert sorted(devices) == sorted(DEVICES), name
    for name, values in run.lines.items():
        for device, value in values:
            number(value, f"{device}.{name}" if device else name)


def test_start_line_names_every_restart_node(sources_run):
    lines = START_LINE.findall(sources_run.log)
    assert len(lines) == 1
    pairs = re.findall(r"(\S+) = (\S+)", lines[0])
    print(f"start line: {lines[0]}")
    assert [name for name, _ in pairs] == ["vp", "vout", "xdut.n1", "xdut.n2", "xdut.n3", "xdut.lg"]

    # Each run ends on a whole period, where every sine source is back at its offset
    values = dict(pairs)
    for name, volts in (("vout", 1.0), ("xdut.n1", 0.3), ("xdut.n2", 0.9), ("xdut.n3", 1.2), ("xdut.lg", 0.55)):
        assert float(values[name]) == pytest.approx(volts, abs=1e-5), name


# Shunt at n1, and diodes in isolated wells

def test_next_run_starts_from_scaled_nodes(sources_run):
    # Outside a bracket the next run's nodes are the last run's times (vp next / vp)^1.5
    first = re.search(r"^s_run 1 vp = (\S+) periods = \S+ pabs = \S+ vout = (\S+)", sources_run.log, re.MULTILINE)
    step = re.search(r"^s_next vp = (\S+) vout = (\S+)", sources_run.log, re.MULTILINE)
    assert first and step, "no first run or next-run line"
    vp, vout = (float(value) for value in first.groups())
    vp_next, vout_next = (float(value) for value in step.groups())
    hand = vout * (vp_next / vp) ** 1.5
    print(f"vout {vout:.6g} V at {vp:.6g} V, next {vout_next:.6g} V at {vp_next:.6g} V, hand {hand:.6g} V")
    assert vp_next != pytest.approx(vp, rel=1e-3)
    assert vout_next == pytest.approx(hand, rel=1e-4)


def test_peaks_of_shunt_at_n1(tmp_path):
    rectifier = variant(form="shunt_n1", bodies=["VSS", "anode", "anode", "anode"])
    start = start_table(tmp_path / "start.sp", vp=0.8, vout=1.0, n1=0.3, n2=0.9, n3=1.2, lg=0.55)
    run = run_deck(tmp_path, CASES / "rect_sources.spice", start, RUN_LENGTH, rectifier=rectifier)
    assert not run.errors

    # ML1 sits from n1 to VSS. n1 falls to -0.2 V, so its |Vgd| of 0.75 V wins over its |Vgs| of 0.55 V.
    # D2 to D4 have their bodies on their anodes, D1 on VSS, which is its anode too.
    expected = {
        "vds_peak_v": {"d1": 0.8, "d2": 1.1, "d3": 0.75, "d4": 0.645, "ml1": 0.8},
        "vgs_peak_v": {"d1": 0.8, "d2": 1.1, "d3": 0.75, "d4": 0.645, "ml1": 0.75},
        "vsb_peak_v": {"d1": 0.8, "d2": 1.1, "d3": 0.75, "d4": 0.645, "ml1": 0.0},
        "vdb_peak_v": {"d1": 0.0, "d2": 0.0, "d3": 0.0, "d4": 0.0, "ml1": 0.8},
        "vgb_peak_v": {"d1": 0.0, "d2": 0.0, "d3": 0.0, "d4": 0.0, "ml1": 0.55},
    }
    check_peaks(run, expected)
    for name in PEAKS:
        assert sorted(prefix for prefix, _ in run.lines[name]) == sorted(DEVICES), name


# Absorbed power with a known phase

def check_rc_input(run):
    """1 kOhm parallel 64.96 fF: P = Vp^2/(2R) at 45 degrees."""
    assert not run.errors
    _, vp = run.search()
    assert vp == pytest.approx(math.sqrt(2 * 1e3 * 1e-3), rel=2e-3)
    assert run.figure("pabs_uw") == pytest.approx(1000, rel=3e-3)
    assert run.figure("pabs_ratio") == pytest.approx(1.0, abs=0.01)


def test_absorbed_power_with_phase(tmp_path):
    start = start_table(tmp_path / "start.sp", vp=1.0)
    check_rc_input(run_deck(tmp_path, CASES / "rect_rc_input.spice", start, RUN_LENGTH))


MUTATIONS = [
    ("let s_prf = -v(rfin)*i(vrf)", "let s_prf = -2*v(rfin)*i(vrf)"),
    ("let s_prf = -v(rfin)*i(vrf)", "let s_prf = v(rfin)*i(vrf)"),
    ("let s_terms = -0.5*s_mag_v", "let s_terms = -1.0*s_mag_v"),
    ("let s_terms = -0.5*s_mag_v", "let s_terms = 0.5*s_mag_v"),
]


@pytest.mark.parametrize("old, new", MUTATIONS)
def test_power_check_catches_mutation(tmp_path, old, new):
    text = BODY.read_text()
    assert text.count(old) == 1
    start = start_table(tmp_path / "start.sp", vp=1.0)
    run = run_deck(tmp_path, CASES / "rect_rc_input.spice", start, RUN_LENGTH, body=text.replace(old, new))
    with pytest.raises(AssertionError):
        check_rc_input(run)


# Settling estimate

@pytest.mark.parametrize("cout, within_limit", [(1.6e-12, True), (2.4e-12, False),
                                                 (100e-12, False)])
def test_settling_of_rc_charge(tmp_path, cout, within_limit):
    start = start_table(tmp_path / "start.sp", vp=1.0)
    run = run_deck(tmp_path, CASES / "rect_rc_charge.spice", start,
                   dict(ONE_RUN, case_cout=f"{cout:g}"))
    assert not run.errors
    assert run.search()[0] == 1

    # Vout = 1 - exp(-t/tau) from 0 V, tau = Cout (10k || 10k)
    tau = cout * 5e3
    t_end, window = window_times(10e3)

    def mean_over(start_time, end_time):
        return 1 - tau / (end_time - start_time) * (
            math.exp(-start_time / tau) - math.exp(-end_time / tau))

    last = window_means(mean_over, t_end, window)[2]
    remaining_pct = 100 * (1 - last) / last
    print(f"Cout {cout:g}: hand {remaining_pct:.6g} %, "
          f"bench {run.figure('settle_error_pct'):.6g} %")
    assert run.figure("vout_v") == pytest.approx(last, rel=1e-4)
    assert run.figure("settle_error_pct") == pytest.approx(remaining_pct, rel=0.02)
    assert (run.figure("settle_error_pct") <= 0.2) == within_limit


def test_ramp_is_not_settled(tmp_path):
    start = start_table(tmp_path / "start.sp", vp=1.0)
    run = run_deck(tmp_path, CASES / "rect_ramp.spice", start, ONE_RUN)
    assert not run.errors

    # Equal steps give a ratio at 1, which either extrapolates without bound
    # (just below 1) or is reported as 1000 times both steps
    t_end, window = window_times(10e3)
    step = 1e6 * window
    last = 1e6 * (t_end - window / 2)
    least = 100 * 1000 * 2 * step / last
    print(f"ramp: bench {run.figure('settle_error_pct'):.6g} %, at least {least:.6g} %")
    assert run.figure("vout_v") == pytest.approx(last, rel=1e-3)
    assert run.figure("settle_error_pct") >= 0.99 * least


SETTLE_NOISE = float(re.search(r"settle_noise=(\S+)", BODY.read_text()).group(1))


def swing_steps(volts):
    """Steps of the window means of a swing whose windows each span half of it, and the last mean."""
    t_end, window = window_times(10e3)
    omega = math.pi / window

    def mean_over(start_time, end_time):
        return 1 + volts * (math.cos(omega * start_time) - math.cos(omega * end_time)) / (
            omega * (end_time - start_time))

    means = window_means(mean_over, t_end, window)
    return [means[1] - means[0], means[2] - means[1]], means[2]


def run_swing(folder, volts):
    _, window = window_times(10e3)
    start = start_table(folder / "start.sp", vp=1.0, vout=1.0)
    run = run_deck(folder, CASES / "rect_swing.spice", start,
                   dict(ONE_RUN, case_swing_hz=f"{1 / (2 * window):.9g}", case_swing_v=f"{volts:.9g}"))
    assert not run.errors
    steps, last = swing_steps(volts)
    assert steps[0] * steps[1] < 0
    return run, steps, last


def test_swing_is_not_settled(tmp_path):
    # Steps that change sign are reported as 1000 times both steps
    run, steps, last = run_swing(tmp_path, 0.02)
    expected = 100 * 1000 * (abs(steps[0]) + abs(steps[1])) / last
    assert run.figure("settle_error_pct") == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("share", [0.9, 1.1])
def test_wander_at_the_noise_band(tmp_path, share):
    # Size the swing so that its larger step is a share of the noise band
    volts = 1e-3
    for _ in range(5):
        steps, last = swing_steps(volts)
        volts *= share * SETTLE_NOISE * last / max(abs(step) for step in steps)
    run, steps, last = run_swing(tmp_path, volts)
    largest = max(abs(step) for step in steps) / (SETTLE_NOISE * last)
    print(f"swing {1e6 * volts:.4g} uV: larger step {largest:.4f} of the band, "
          f"bench {run.figure('settle_error_pct'):.6g} %")
    assert largest == pytest.approx(share, rel=1e-6)
    if share < 1:
        assert run.figure("settle_error_pct") == pytest.approx(100 * SETTLE_NOISE, rel=1e-3)
    else:
        expected = 100 * 1000 * (abs(steps[0]) + abs(steps[1])) / last
        assert run.figure("settle_error_pct") == pytest.approx(expected, rel=0.01)


# Amplitude search

def test_search_converges_on_steep_power(tmp_path):
    start = start_table(tmp_path / "start.sp", vp=0.5)
    run = run_deck(tmp_path, CASES / "rect_steep.spice", start,
                   dict(RUN_LENGTH, pin_dbm=3, rload="10e3"))
    assert not run.errors
    runs, vp = run.search()

    # P = Vp^2/(2*2k) + 0.7m Vp^8 35/128, solved by bisection
    target = 1e-3 * 10**0.3
    low, high = 0.1, 3.0
    for _ in range(60):
        middle = (low + high) / 2
        power = middle**2 / 4e3 + 7e-4 * middle**8 * 35 / 128
        low, high = (middle, high) if power < target else (low, middle)
    print(f"steep: {runs} transients, vp {vp} V against {low:.6g} V")
    assert runs <= 10
    assert abs(run.figure("pabs_error_pct")) < 0.3
    assert vp == pytest.approx(low, rel=1e-3)


RUN_LINE = re.compile(r"^s_run (\d+) vp = (\S+) periods = \S+ pabs = (\S+) ", re.MULTILINE)


def search_runs(run):
    """The (amplitude, absorbed power) of every transient of the search, in order."""
    found = RUN_LINE.findall(run.log)
    assert [int(index) for index, _, _ in found] == list(range(1, len(found) + 1))
    return [(number(vp, "vp"), number(pabs, "pabs")) for _, vp, pabs in found]


def test_starved_block_stops_after_its_run_at_the_cap(tmp_path):
    start = start_table(tmp_path / "start.sp", vp=1.0)
    run = run_deck(tmp_path, CASES / "rect_starved.spice", start, RUN_LENGTH)
    assert not run.errors
    runs, vp = run.search()

    # Steps of at most a factor of 2 in amplitude take 1 V to the 3 V cap at the third run.
    # 3 V into 100 kOhm absorbs 45 uW, less than the target, so no lower amplitude can reach it.
    steps = search_runs(run)
    print(f"starved: {steps}")
    assert [vp for vp, _ in steps][-1] == pytest.approx(3.0, rel=1e-6)
    assert all(vp < 3.0 * (1 - 1e-6) for vp, _ in steps[:-1])
    assert runs == len(steps) == 3
    assert vp == pytest.approx(3.0, rel=1e-6)
    assert run.figure("pabs_uw") == pytest.approx(45.0, rel=3e-3)
    assert run.figure("pabs_error_pct") == pytest.approx(100 * (45e-6 / 1e-3 - 1), abs=0.05)
    for name in FIGURES:
        assert len(run.lines[name]) == 1, name


# Landing band of the search: at stress_dbm and above only at or above the target

SEARCH_TOL = RUN_LENGTH["pabs_tol"]


def rc_input_run(folder, pin_dbm, share, **params):
    """The RC stand-in from an amplitude that absorbs share times the target, Vp^2/2 kOhm."""
    target = 1e-3 * 10 ** (pin_dbm / 10)
    start = start_table(folder / "start.sp", vp=math.sqrt(2e3 * target * share))
    return run_deck(folder, CASES / "rect_rc_input.spice", start, dict(RUN_LENGTH, pin_dbm=pin_dbm, **params))


# Shares of the target just inside and just past each edge of the band
LANDING_EDGES = {
    "+3 dBm just below the target": (3, 0.9995, False),
    "+3 dBm just above the target": (3, 1.0005, True),
    "+3 dBm just inside the tolerance": (3, 1 + SEARCH_TOL - 0.0005, True),
    "+3 dBm just past the tolerance": (3, 1 + SEARCH_TOL + 0.0005, False),
    "0 dBm just below the target": (0, 0.9995, True),
    "0 dBm just past the tolerance below": (0, 1 - SEARCH_TOL - 0.0005, False),
    "just under stress_dbm, below the target": (2.98, 0.9995, True),
}


@pytest.mark.parametrize("case", LANDING_EDGES)
def test_stress_landing_edges(tmp_path, case):
    pin_dbm, share, first_taken = LANDING_EDGES[case]
    run = rc_input_run(tmp_path, pin_dbm, share)
    assert not run.errors
    runs, _ = run.search()
    error = run.figure("pabs_error_pct")
    print(f"{case}: {runs} transients, power error {error:.4g} %")
    assert (runs == 1) == first_taken
    assert abs(error) < 100 * SEARCH_TOL
    if pin_dbm >= 3:
        assert error >= 0


@pytest.mark.parametrize("pin_dbm", [3, 0])
def test_stress_landing_stays_at_or_above_target(tmp_path, pin_dbm):
    # The steep stand-in from far below, where the last step of the search comes from below
    start = start_table(tmp_path / "start.sp", vp=0.5)
    run = run_deck(tmp_path, CASES / "rect_steep.spice", start, dict(RUN_LENGTH, pin_dbm=pin_dbm, rload="10e3"))
    assert not run.errors
    steps = search_runs(run)
    target = 1e-3 * 10 ** (pin_dbm / 10)
    error = run.figure("pabs_error_pct")
    print(f"{pin_dbm:+g} dBm: {len(steps)} transients, shares {[round(p / target, 5) for _, p in steps]}")
    assert abs(error) < 100 * SEARCH_TOL
    assert steps[-1][1] == pytest.approx(target * (1 + error / 100), rel=1e-4)
    if pin_dbm == 3:
        assert error >= 0
        assert all(power < target for _, power in steps[:-1] if abs(power / target - 1) < SEARCH_TOL)


# Slow blocks and the extension of an unsettled run

EXTEND_PERIODS = int(re.search(r"extend_periods=(\d+)", BODY.read_text()).group(1))

# Settled, the memory stand-in absorbs Vp^3/(2000 pi), so 1 mW needs Vp = (2 pi)^(1/3)
SETTLED_VP = (2 * math.pi) ** (1 / 3)


def run_memory(folder, case_cout, **settings):
    start = start_table(folder / "start.sp", vp=1.5)
    run = run_deck(folder, CASES / "rect_memory.spice", start,
                   dict(RUN_LENGTH, case_cout=f"{case_cout:g}", **settings))
    assert not run.errors
    run.report(f"memory, Cout {case_cout:g}")
    for name in FIGURES:
        assert len(run.lines[name]) == 1, name
    return run


def on_target(run):
    return abs(run.figure("pabs_error_pct")) <= 1


def settled(run):
    return run.figure("settle_error_pct") <= 0.2


def test_fast_block_needs_no_extension(tmp_path):
    run = run_memory(tmp_path, 1e-12)
    assert run.extended() == 0
    assert on_target(run) and settled(run)
    assert run.search()[1] == pytest.approx(SETTLED_VP, rel=0.005)


def test_slow_healthy_search_lands_within_ten_runs(tmp_path):
    # A time constant of 100 ns against the 11.5 ns of the bench's cout and rout. Each run
    # restarts from the last one's nodes and no bracket is taken from an unsettled run. The
    # search needs more than five transients, so a fixed count of five would cut it short.
    run = run_memory(tmp_path, 20e-12)
    runs = run.search()[0]
    assert 5 < runs <= 10
    assert on_target(run)
    assert settled(run)
    assert run.search()[1] == pytest.approx(SETTLED_VP, rel=0.005)


def test_slower_block_fails_both_rows_at_the_cap(tmp_path):
    # A time constant of 5 us leaves the output so low that the search reaches the cap
    run = run_memory(tmp_path, 1e-9)
    assert run.search()[1] == pytest.approx(3.0, rel=1e-6)
    assert not on_target(run)
    assert not settled(run)


def charge_rest_pct(tau, starts_at, periods):
    """Remaining error of the last window of a run of an RC charge towards 1 V."""
    _, window = window_times(10e3)
    t_end = periods * PERIOD

    def mean_over(start_time, end_time):
        return 1 - (1 - starts_at) * tau / (end_time - start_time) * (
            math.exp(-start_time / tau) - math.exp(-end_time / tau))

    last = window_means(mean_over, t_end, window)[2]
    return last, 100 * (1 - last) / last


def charge_deck(folder, case_cout, **settings):
    start = start_table(folder / "start.sp", vp=1.0)
    deck = folder / "rect.sp"
    deck.write_text(deck_text(folder, CASES / "rect_rc_charge.spice", start,
                              dict(RUN_LENGTH, case_cout=f"{case_cout:g}", **settings)))
    return deck


def run_charge(folder, case_cout, **settings):
    run = ngspice(folder, charge_deck(folder, case_cout, **settings).read_text())
    return charge_figures(run, case_cout, settings)


def charge_figures(run, case_cout, settings):
    assert not run.errors
    run.report(f"charge, Cout {case_cout:g} {settings or ''}".strip())
    for name in FIGURES:
        assert len(run.lines[name]) == 1, name
    return run


def run_periods(run):
    return [int(float(value)) for value in re.findall(r"^s_run \d+ vp = \S+ periods = (\S+)", run.log, re.MULTILINE)]


DRIFT_RATIO = float(re.search(r"drift_ratio=(\S+)", BODY.read_text()).group(1))


def check_charge(run, case_cout, extended):
    """The figures of the charge stand-in, by hand: Vout = 1 - exp(-t/tau) from 0 V, tau = Cout (10k || 10k).

    An extension first runs for the usual length from the end of the first run moved by its drift.
    Where the ratio of the window differences, exp(-window/tau), is under drift_ratio, that start is
    the final 1 V, because the charge is an exponential, and the run settles. Above it the drift is
    nil, the run goes on from the end value, and a run with a lead of extend_periods follows.
    """
    tau = case_cout * 5e3
    t_end, window = window_times(10e3)
    first = round(t_end / PERIOD)
    predicted = math.exp(-window / tau) < DRIFT_RATIO
    longer = EXTEND_PERIODS + 3 * round(window / PERIOD)
    expected = [first] if not extended else [first, first] if predicted else [first, first, longer]
    periods = run_periods(run)
    assert periods == expected
    last, rest_pct = charge_rest_pct(tau, 0, first)
    if extended and predicted:
        last, rest_pct = charge_rest_pct(tau, 1, first)
    elif extended:
        last, rest_pct = charge_rest_pct(tau, 1 - math.exp(-2 * t_end / tau), longer)

    # The bench reports no less than its floor. An extension from 1 V ends within the noise of
    # the window means, which the floor covers.
    rest_pct = max(rest_pct, 100 * RUN_LENGTH["settle_floor"])
    print(f"Cout {case_cout:g}: {periods} periods, hand {rest_pct:.6g} %, bench {run.figure('settle_error_pct'):.6g} %")
    assert run.extended() == len(expected) - 1
    assert on_target(run)
    assert run.figure("vout_v") == pytest.approx(last, rel=1e-4)
    if extended and predicted:
        assert run.figure("settle_error_pct") <= 10 * rest_pct
    else:
        assert run.figure("settle_error_pct") == pytest.approx(rest_pct, rel=0.02)


DRIFT_LINE = re.compile(r"^s_run 1 vp = \S+ periods = \S+ pabs = \S+ vout = (\S+) settle = \S+ drift = (\S+)$",
                        re.MULTILINE)


def test_extension_runs_longer_where_the_drift_misled(tmp_path):
    # VOUT's fast charge is predicted, but n1 pulls it on for microseconds, so the extension of
    # the usual length from the moved nodes is still unsettled and the long one follows
    start = start_table(tmp_path / "start.sp", vp=1.0)
    run = run_deck(tmp_path, CASES / "rect_two_charges.spice", start, dict(RUN_LENGTH, case_cout="10p"))
    assert not run.errors
    run.report("two charges")
    _, window = window_times(10e3)
    first = run_periods(run)[0]
    assert run_periods(run) == [first, first, EXTEND_PERIODS + 3 * round(window / PERIOD)]
    assert run.extended() == 2
    assert on_target(run)


@pytest.mark.parametrize("case_cout, predicted", [(2.4e-12, True), (10e-12, True), (200e-12, False)])
def test_drift_of_an_rc_charge(tmp_path, case_cout, predicted):
    # One run of the charge from 0 V: its end value plus the drift is the final 1 V by hand, where
    # exp(-window/tau) lies under drift_ratio, and the drift is nil above it
    tau = case_cout * 5e3
    _, window = window_times(10e3)
    run = run_charge(tmp_path, case_cout, runs_max=1)
    found = DRIFT_LINE.findall(run.log)
    assert len(found) == 1
    vout, drift = (number(value, "s_run") for value in found[0])
    ratio = math.exp(-window / tau)
    print(f"Cout {case_cout:g}: ratio {ratio:.4f}, end {vout:.6g} V, drift {drift:.4g} V")
    assert (ratio < DRIFT_RATIO) == predicted
    if predicted:
        assert vout + drift == pytest.approx(1.0, abs=2e-4)
        assert drift > 0
    else:
        assert drift == 0


RATIO_WORDS = {"drift_ratio": "drift_ratio must lie from 0 to below 1", "bound_ratio": "bound_ratio must be at least 1"}


@pytest.mark.parametrize("name, ratio, taken", [
    ("drift_ratio", 0.9999, True), ("drift_ratio", 1, False), ("drift_ratio", 0, True), ("drift_ratio", -0.01, False),
    ("bound_ratio", 1, True), ("bound_ratio", 0.99, False),
])
def test_ratio_setting_at_its_limits(tmp_path, name, ratio, taken):
    deck = deck_text(tmp_path, CASES / "rect_rc_input.spice", start_table(tmp_path / "start.sp", vp=1.4),
                     dict(RUN_LENGTH, runs_max=1, **{name: ratio}))
    if taken:
        assert not ngspice(tmp_path, deck).errors
    else:
        refused(failed_run(tmp_path, deck), RATIO_WORDS[name])


@pytest.fixture(scope="module")
def charge_runs(tmp_path_factory):
    """The slow charge with and without the extension, two runs at a time."""
    cases = {"extended": {}, "not extended": {"extend_periods": 0}}
    decks = [charge_deck(tmp_path_factory.mktemp(name.replace(" ", "_")), 10e-12, **settings)
             for name, settings in cases.items()]
    runs = ngspice_pair(decks)
    return {name: charge_figures(run, 10e-12, settings) for (name, settings), run in zip(cases.items(), runs)}


def test_slow_block_is_not_settled_without_extension(charge_runs):
    # 65 ns of a 50 ns time constant: on target at once, and 29 % short of the final Vout
    run = charge_runs["not extended"]
    check_charge(run, 10e-12, extended=False)
    assert not settled(run)


def test_slow_block_settles_within_the_extension(charge_runs):
    run = charge_runs["extended"]
    check_charge(run, 10e-12, extended=True)
    assert settled(run)


def test_slower_block_prints_its_figures_unsettled(tmp_path):
    # A time constant of 1 us outlasts the extension too
    run = run_charge(tmp_path, 200e-12)
    check_charge(run, 200e-12, extended=True)
    assert not settled(run)


def test_extension_stays_within_the_run_count(tmp_path):
    run = run_charge(tmp_path, 10e-12, runs_max=1)
    check_charge(run, 10e-12, extended=False)
    assert not settled(run)


@pytest.mark.parametrize("share, extended", [(0.99, True), (1.01, False)])
def test_extension_starts_just_past_the_settle_limit(tmp_path, share, extended):
    # One run of the 2.4 pF charge leaves 0.588 %; put the limit just under or just over it
    tau = 2.4e-12 * 5e3
    t_end, _ = window_times(10e3)
    _, rest_pct = charge_rest_pct(tau, 0, round(t_end / PERIOD))
    run = run_charge(tmp_path, 2.4e-12, settle_limit=f"{share * rest_pct:.6g}")
    check_charge(run, 2.4e-12, extended=extended)


# Generated lines of the committed design

def test_committed_lines_are_generated():
    assert LINES.read_text() == DICKSON2.bench_text(), "benches/dickson2/rect.sp differs from its generator"


def test_run_length_follows_output_capacitor():
    found = re.search(r"^\.param cout=(\S+)p rout=(\S+)$", LINES.read_text(), re.MULTILINE)
    assert found, "no cout and rout in the generated lines"
    farad = DICKSON2.output_capacitor.farad
    print(f"lines {found.group(1)} pF and {found.group(2)} Ohm, design {farad * 1e12:.3f} pF")
    assert float(found.group(1)) * 1e-12 == pytest.approx(farad, rel=1e-3)
    assert float(found.group(2)) == pytest.approx(DICKSON2.output_resistance_ohm, rel=1e-3)


@pytest.mark.parametrize("stages, ohm", [(1, 1499), (2, 2999), (3, 4498)])
def test_output_resistance_follows_stages(stages, ohm):
    assert variant(stages=stages).output_resistance_ohm == pytest.approx(ohm, rel=1e-3)


def test_run_length_of_a_generated_block(tmp_path):
    # Four output units double the time constant of the first sizes
    output = dataclasses.replace(FIRST_SIZES.output_capacitor, units=4)
    rectifier = dataclasses.replace(FIRST_SIZES, output_capacitor=output)
    start = start_table(tmp_path / "start.sp", vp=1.0)
    deck = deck_text(tmp_path, CASES / "rect_rc_input.spice", start, {"runs_max": 1}, rectifier=rectifier)
    farad, ohm = re.search(r"^\.param cout=(\S+)p rout=(\S+)$", deck, re.MULTILINE).groups()
    assert float(farad) * 1e-12 == pytest.approx(2 * FIRST_SIZES.output_capacitor.farad, rel=1e-3)
    run = ngspice(tmp_path, deck)
    assert not run.errors

    # The body's lead and three windows of half a time constant
    periods = round(window_times(10e3, float(farad) * 1e-12, float(ohm), body_lead_tau(), 0.5, 8)[0] / PERIOD)
    print(f"{farad} pF, {ohm} Ohm: {first_run_periods(run)} periods, expected {periods}")
    assert first_run_periods(run) == periods


# Start table

def load_refresh():
    return load_script(ROOT / "benches" / "refresh_start.py", "refresh_start")


STARTS = [[1.1, 1.4, 0.5, 0.7, 1.1, 0.84], [0.8, 1.0, 0.3, 0.5, 0.8, 0.6],
          [1.2, 1.7, 0.6, 0.9, 1.4, 1.02], [1.3, 1.9, 0.7, 1.0, 1.6, 1.14]]


@pytest.mark.parametrize("pin_dbm, rload, row", [(0, 10e3, 0), (-10, 100e3, 1), (3, 10e3, 2),
                                                 (3, 100e3, 3), (1, 30e3, None)])
def test_start_table_selects_condition(tmp_path, pin_dbm, rload, row):
    refresh = load_refresh()
    table = tmp_path / "start.sp"
    table.write_text(refresh.table_text(N1_SIZES, [CornerStart("tt", 1.208, 27, STARTS)], "cells/dickson2.spice"))
    run = run_deck(tmp_path, CASES / "rect_rc_input.spice", table,
                   dict(RUN_LENGTH, pin_dbm=pin_dbm, rload=f"{rload:g}", runs_max=1))
    assert not run.errors
    expected = STARTS[row][0] if row is not None else 1.1 * 10**(pin_dbm / 20)
    assert run.first_amplitude() == pytest.approx(expected, rel=1e-5)


def dickson2_stand_in(folder):
    """The resistive stand-in with a resistor on every inner node of the committed dickson2 that it lacks."""
    text = (CASES / "rect_rc_input.spice").read_text()
    extra = "".join(f"R{node.upper()} {node} VSS 1k\n" for node in DICKSON2.inner_nodes
                    if f"\nR{node.upper()} " not in text)
    cell = folder / "stand_in.spice"
    cell.write_text(text.replace(".ends dickson2", extra + ".ends dickson2"))
    return cell


def first_run_periods(run):
    found = re.search(r"^s_run 1 vp = \S+ periods = (\S+)", run.log, re.MULTILINE)
    assert found, "no period count in the first run line"
    return int(float(found.group(1)))


def body_lead_tau():
    return float(re.search(r"^\.param lead_tau=(\S+) ", BODY.read_text(), re.MULTILINE).group(1))


def test_committed_start_table(tmp_path):
    # The stand-in with a resistor on every inner node of the committed block
    run = run_deck(tmp_path, dickson2_stand_in(tmp_path), TABLE, dict(RUN_LENGTH, runs_max=1), rectifier=DICKSON2)
    assert not run.errors
    stored = re.search(r"^\.param vp_start=\{start_0 \? (\S+) :", TABLE.read_text(), re.MULTILINE)
    assert stored
    assert run.first_amplitude() == pytest.approx(float(stored.group(1)), rel=1e-5)
    for name in DICKSON2.start_names():
        assert re.search(rf"^\.param {name}_start=", TABLE.read_text(), re.MULTILINE), name


@pytest.mark.parametrize("names, rows, words", [
    (["vout", "vp", "n1"], [[1, 1, 1]] * 4, "begins with vp and vout"),
    (["vp", "vout", "n1"], [[1, 1, 1]] * 3, "4 rows of 3 values"),
    (["vp", "vout", "n1"], [[1, 1, 1]] * 3 + [[1, 1]], "4 rows of 3 values"),
    (["vp", "vout", "n1"], [[1, 1, 1]] * 3 + [[1, float("nan"), 1]], "finite numbers only"),
    (["vp", "vout", "n1"], [[1, 1, 1]] * 3 + [[1, "1", 1]], "finite numbers only"),
])
def test_bad_start_rows_fail(names, rows, words):
    with pytest.raises(ValueError, match=words):
        start_text(names, rows, [])


def stored_rows(text):
    """The four rows of a start table, by name."""
    rows = [{} for _ in CONDITIONS]
    for name, choices in re.findall(r"^\.param (\w+)_start=\{(.*)\}$", text, re.MULTILINE):
        for index, value in re.findall(r"start_(\d) \? (\S+) :", choices):
            rows[int(index)][name] = float(value)
    return rows


def stored_entries(text):
    """The corner entries of a start table, as lists of numbers."""
    block = re.search(r"^compose start_entries values\n((?:\+ .*\n)+)", text, re.MULTILINE)
    assert block, "no corner entries"
    return [[float(value.strip("()")) for value in line[2:].split()] for line in block.group(1).splitlines()]


def check_sources_start(pin_dbm, values):
    """Start values of the sources stand-in: Vp = sqrt(P 1000 Ohm), the nodes at their offsets."""
    assert values[0] == pytest.approx(math.sqrt(1e-3 * 10 ** (pin_dbm / 10) * 1e3), rel=3e-3)
    for value, volts in zip(values[1:], (1.0, 0.3, 0.9, 1.2, 0.55), strict=True):
        assert value == pytest.approx(volts, abs=1e-5), pin_dbm


def test_refresh_writes_every_node(tmp_path):
    refresh = load_refresh()
    table = tmp_path / "start.sp"
    code = refresh.main([str(N1), "--cell", str(CASES / "rect_sources.spice"), "--table", str(table),
                         "--workers", "4"])
    assert code == 0
    text = table.read_text()
    rows = stored_rows(text)
    for (pin_dbm, _), row in zip(CONDITIONS, rows):
        print(f"{pin_dbm:+g} dBm: {row}")
        assert list(row) == N1_SIZES.start_names()
        check_sources_start(pin_dbm, list(row.values()))

    # One entry per corner and condition, keyed by the kit's section and the temperature
    corners = [("tt", 27), ("ff", 27), ("ss", 27), ("tt", 125), ("tt", -40)]
    entries = stored_entries(text)
    assert len(entries) == len(corners) * len(CONDITIONS)
    for index, entry in enumerate(entries):
        process, temp = corners[index // len(CONDITIONS)]
        pin_dbm, rload = CONDITIONS[index % len(CONDITIONS)]
        assert entry[:4] == [pytest.approx(kit_key(process), abs=1e-6), temp, pin_dbm, rload]
        check_sources_start(pin_dbm, entry[4:])


# Corner entries of the start table, on the kit's sections. The stand-in absorbs Vp^2/2 kOhm, and
# each entry starts from its own amplitude, so the first run tells which entry was taken.
ENTRY_VP = {"tt": 1.11, "ff": 1.22, "ss": 1.33, "cold": 1.44}
ENTRY_CORNERS = {"tt": ("tt", 27), "ff": ("ff", 27), "ss": ("ss", 27), "hot": ("tt", 125), "cold": ("tt", -40)}


def entry_table(path, names=None, order=("tt", "ff", "ss", "cold")):
    names = names or N1_SIZES.start_names()
    corners = []
    for name in order:
        process, temp = ENTRY_CORNERS[name]
        rows = [[ENTRY_VP[name] + 0.01 * index] + [0.1] * (len(names) - 1) for index in range(len(CONDITIONS))]
        corners.append(CornerStart(name, kit_key(process), temp, rows))
    rows = [[1.05 + 0.01 * index] + [0.1] * (len(names) - 1) for index in range(len(CONDITIONS))]
    path.write_text(start_text(names, rows, ["Entries of a test."], corners))
    return path


def corner_run(folder, corner, table, section=None, **params):
    process, temp = ENTRY_CORNERS[corner]
    text = corner_body({"name": corner, "process": process, "temp": temp}, BODY.read_text())
    if section:
        text = text.replace(f"cornerMOSlv.lib mos_{process}", f"cornerMOSlv.lib {section}")
    deck = deck_text(folder, CASES / "rect_rc_input.spice", table, dict(RUN_LENGTH, runs_max=1, **params),
                     body=text, kit=True)
    return ngspice(folder, deck, kit=True)


ENTRY_CASES = {
    "tt": ("tt", None, 0, 1.11),
    "ff": ("ff", None, 0, 1.22),
    "ss at -10 dBm": ("ss", None, 1, 1.34),
    "cold at +3 dBm": ("cold", None, 2, 1.46),
    "hot, which has no entry": ("hot", None, 0, 1.05),
    "tt mismatch sample": ("tt", "mos_tt_mismatch", 3, 1.14),
}


@pytest.mark.parametrize("case", ENTRY_CASES)
def test_start_table_takes_the_entry_of_its_corner(tmp_path, case):
    corner, section, condition, expected = ENTRY_CASES[case]
    pin_dbm, rload = CONDITIONS[condition]
    run = corner_run(tmp_path, corner, entry_table(tmp_path / "start.sp"), section,
                     pin_dbm=pin_dbm, rload=f"{rload:g}")
    assert not run.errors, run.errors[:2]
    print(f"{case}: first vp {run.first_amplitude()} V")
    assert run.first_amplitude() == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_entry_order_does_not_matter(tmp_path, order):
    run = corner_run(tmp_path, "ss", entry_table(tmp_path / "start.sp", order=order))
    assert run.first_amplitude() == pytest.approx(ENTRY_VP["ss"], rel=1e-6)


ENTRY_FAULTS = {
    "an entry a value short": (lambda text: re.sub(r"^(\+ .*) \S+$", r"\1", text, count=1, flags=re.MULTILINE),
                               "the start table needs entries"),
    "a width of another block": (lambda text: text.replace("set start_width = 10", "set start_width = 9"),
                                 "the start table needs entries"),
    "an amplitude past the cap": (lambda text: text.replace(" 1.11 ", " 3.01 ", 1), "lies outside vp_floor to vp_cap"),
}


@pytest.mark.parametrize("case", ENTRY_FAULTS)
def test_garbled_entries_fail(tmp_path, case):
    change, words = ENTRY_FAULTS[case]
    table = entry_table(tmp_path / "start.sp")
    table.write_text(change(table.read_text()))
    process, temp = ENTRY_CORNERS["tt"]
    text = corner_body({"name": "tt", "process": process, "temp": temp}, BODY.read_text())
    deck = deck_text(tmp_path, CASES / "rect_rc_input.spice", table, dict(RUN_LENGTH, runs_max=1), body=text, kit=True)
    refused(failed_run(tmp_path, deck, kit=True), words)


def test_two_entries_of_one_corner_are_refused():
    rows = [[1.0, 1.0]] * len(CONDITIONS)
    corners = [CornerStart("tt", 1.208, 27, rows), CornerStart("typical", 1.208, 27, rows)]
    with pytest.raises(ValueError, match="typical has the key and temperature of another corner"):
        start_text(["vp", "vout"], rows, [], corners)


KIT_SECTION = """.LIB mos_tt
  .param sg13g2_lv_nmos_vfbo   = 1.0
  .param sg13g2_lv_nmos_ctl    = {value}
.ENDL mos_tt
"""


@pytest.mark.parametrize("text, words", [
    (KIT_SECTION.format(value="1.2080"), None),
    (KIT_SECTION.format(value="1.2.3"), "is not a number"),
    (KIT_SECTION.format(value="1.2080").replace("mos_tt", "mos_ss"), "no section mos_tt"),
    (KIT_SECTION.format(value="1.2080").replace("  .param sg13g2_lv_nmos_ctl", "* ctl"), "0 times, not once"),
    (KIT_SECTION.format(value="1.2080").replace(".ENDL", "  .param sg13g2_lv_nmos_ctl = 1.3\n.ENDL"),
     "2 times, not once"),
    (None, "not readable"),
], ids=["good", "garbled", "no section", "no key", "key twice", "no file"])
def test_kit_key(tmp_path, text, words):
    if text is not None:
        path = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
        path.parent.mkdir(parents=True)
        path.write_text(text)
    if words is None:
        assert kit_key("tt", tmp_path) == 1.208
        return
    with pytest.raises(ValueError, match=words):
        kit_key("tt", tmp_path)


def test_kit_keys_tell_the_corners_apart():
    # Read from the kit: ctl of the lv NMOS is 1.2080 at tt, 1.4310 at ff and 0.4939 at ss
    assert [kit_key(process) for process in ("tt", "ff", "ss")] == [1.208, 1.431, 0.4939]


@pytest.mark.parametrize("case", ["rect_starved", "rect_ramp"])
def test_refresh_refuses_a_run_off_target_or_unsettled(tmp_path, case):
    refresh = load_refresh()
    table = tmp_path / "start.sp"
    code = refresh.main([str(N1), "--cell", str(CASES / f"{case}.spice"), "--table", str(table)])
    assert code == 1
    assert not table.exists()


@pytest.mark.parametrize("pabs_error, settle_error, taken", [
    (1.0, 0.2, True), (-1.0, 0.2, True), (1.001, 0.1, False), (-1.001, 0.1, False), (0.5, 0.2001, False),
    (None, 0.1, False), (0.5, None, False)])
def test_refresh_limits(pabs_error, settle_error, taken):
    refresh = load_refresh()
    log = "s_search runs = 2 vp = 1\n"
    if pabs_error is not None:
        log += f"pabs_error_pct = {pabs_error}\n"
    if settle_error is not None:
        log += f"settle_error_pct = {settle_error}\n"
    if taken:
        assert refresh.check_figures(log, "case") == 2
    else:
        with pytest.raises(RuntimeError, match="off target|no complete figures"):
            refresh.check_figures(log, "case")


@pytest.mark.parametrize("line, words", [
    ("s_start vp = 1 vout = 2 xdut.n1 = 0.3 xdut.n2 = 0.9 xdut.n3 = 1.2", "not vp, vout, n1, n2, n3, lg"),
    ("s_start vp = 1 vout = 2 xdut.n1 = 0.3 xdut.n2 = 0.9 xdut.lg = 0.5 xdut.n3 = 1.2", "not vp, vout"),
    ("s_start vp = 1 vout = 2 xdut.n1 = 0.3 xdut.n1 = 0.9 xdut.n3 = 1.2 xdut.lg = 0.5", "n1 twice"),
    ("s_start vp = 1 vout = 2 xdut.n1 = 0.3 xdut.n2 = nan xdut.n3 = 1.2 xdut.lg = 0.5", "n2 = 'nan' is not a number"),
    ("", "0 start lines"),
])
def test_refresh_refuses_a_garbled_start_line(line, words):
    refresh = load_refresh()
    with pytest.raises(RuntimeError, match=words):
        refresh.start_values(f"{line}\npce_pct = 1\n", N1_SIZES.start_names(), "case")


CLEAN_START = "s_start vp = 1 vout = 2 xdut.n1 = 0.3 xdut.n2 = 0.9 xdut.n3 = 1.2 xdut.lg = 0.5"


def test_refresh_reads_a_clean_start_line():
    refresh = load_refresh()
    assert refresh.start_values(f"{CLEAN_START}\n", N1_SIZES.start_names(), "case") == [1, 2, 0.3, 0.9, 1.2, 0.5]


@pytest.mark.parametrize("log", [
    f"{CLEAN_START}\n{CLEAN_START}\n",
    CLEAN_START.replace("xdut.n2 = 0.9", "xdut.n2 = 0.9x") + "\n",
    CLEAN_START.replace("xdut.n2 = 0.9", "xdut.n2 = 1.2.3") + "\n",
    CLEAN_START.replace("xdut.n2 = 0.9", "xdut.n2 = inf") + "\n",
    CLEAN_START.replace("xdut.n2 = 0.9", "xdut.n2 = -") + "\n",
], ids=["two lines", "trailing letter", "two points", "inf", "sign alone"])
def test_refresh_refuses_an_unparsed_start_line(log):
    refresh = load_refresh()
    with pytest.raises(RuntimeError) as caught:
        refresh.start_values(log, N1_SIZES.start_names(), "case")
    print(f"{type(caught.value).__name__}: {caught.value}")


@pytest.mark.parametrize("figures", [
    "pabs_error_pct = 5\npabs_error_pct = 0.5\nsettle_error_pct = 0.1",
    "pabs_error_pct = 0.5\npabs_error_pct = 5\nsettle_error_pct = 0.1",
    "pabs_error_pct = 0.5\nsettle_error_pct = 0.5\nsettle_error_pct = 0.1",
    "pabs_error_pct = 0.5\nsettle_error_pct = 0.1\nsettle_error_pct = 0.5",
    "pabs_error_pct = 0.5\nsettle_error_pct = 0.1\ns_search runs = 3 vp = 1",
    "pabs_error_pct = nan\nsettle_error_pct = 0.1",
    "pabs_error_pct = 0.5\nsettle_error_pct = 1.2.3",
    "pabs_error_pct = -\nsettle_error_pct = 0.1",
], ids=["pabs twice, on target last", "pabs twice, off target last", "settle twice, settled last",
        "settle twice, unsettled last", "search twice", "nan", "two points", "sign alone"])
def test_refresh_refuses_garbled_figures(figures):
    refresh = load_refresh()
    log = f"s_search runs = 2 vp = 1\n{figures}\n"
    with pytest.raises(RuntimeError) as caught:
        refresh.check_figures(log, "case")
    print(f"{type(caught.value).__name__}: {caught.value}")


@pytest.mark.parametrize("case", ["foreign key", "missing design", "missing netlist"])
def test_refresh_refuses_bad_input(tmp_path, case):
    refresh = load_refresh()
    design, extra = tmp_path / "design.toml", []
    design.write_text(N1.read_text())
    if case == "foreign key":
        design.write_text(FIRST.read_text().replace('form = "shunt_vout"', 'form = "shunt_vout"\ncount = 2'))
    elif case == "missing design":
        design = tmp_path / "missing.toml"
    else:
        extra = ["--cell", str(tmp_path / "missing.spice")]
    code = refresh.main([str(design), "--table", str(tmp_path / "start.sp"), *extra])
    print(f"{case}: exit {code}")
    assert code == (1 if case == "missing netlist" else 2)
    assert not (tmp_path / "start.sp").exists()


# Figures read from a log

@pytest.mark.parametrize("lines, words", [
    ("pce_pct = 17.9", None),
    ("", "printed 0 times"),
    ("pce_pct = 17.9\npce_pct = 17.9", "printed 2 times"),
    ("pce_pct = 17.9\npce_pct = 18.2", "printed 2 times"),
    ("d1.pce_pct = 17.9", "printed for d1"),
    ("pce_pct = nan", "not a number"),
    ("pce_pct = 1.2.3", "not a number"),
    ("pce_pct = inf", "not a number"),
    ("pce_pct = 1e999", "pce_pct = 1e999"),
])
def test_figure_of_a_log(lines, words):
    run = Run(f"{lines}\n")
    if words is None:
        assert run.figure("pce_pct") == 17.9
        return
    with pytest.raises(AssertionError, match=words):
        run.figure("pce_pct")


@pytest.mark.parametrize("lines, words", [
    ("d1.vds_peak_v = 1.2\nd2.vds_peak_v = 1.1", None),
    ("d2.vds_peak_v = 1.1", "printed 0 times"),
    ("vds_peak_v = 1.2", "printed 0 times"),
    ("d1.vds_peak_v = 1.2\nd1.vds_peak_v = 1.3", "printed 2 times"),
    ("d1.vds_peak_v = nan", "not a number"),
    ("d1.vds_peak_v = 1.2.3", "not a number"),
])
def test_peak_of_a_log(lines, words):
    run = Run(f"{lines}\n")
    if words is None:
        assert run.peak("vds_peak_v", "d1") == 1.2
        return
    with pytest.raises(AssertionError, match=words):
        run.peak("vds_peak_v", "d1")


@pytest.mark.parametrize("lines, words", [
    ("s_run 1 vp = 1.01 periods = 159\ns_search runs = 2 vp = 1.0107 extended = 0", None),
    ("s_run 1 vp = 1.01 periods = 159", "0 search lines"),
    ("s_run 1 vp = 1.01 periods = 159\ns_search runs = 2 vp = 1 extended = 0\ns_search runs = 3 vp = 1 extended = 0",
     "2 search lines"),
    ("s_run 1 vp = 1.01 periods = 159\ns_search runs = 2 vp = nan extended = 0", "not a number"),
    ("s_run 1 vp = 1.0.1 periods = 159\ns_search runs = 2 vp = 1.0107 extended = 0", "not a number"),
])
def test_search_of_a_log(lines, words):
    run = Run(f"{lines}\n")
    if words is None:
        assert (run.search(), run.extended(), run.first_amplitude()) == ((2, 1.0107), 0, 1.01)
        return
    with pytest.raises(AssertionError, match=words):
        run.search(), run.first_amplitude()


# Missing or garbled input

def garble(text):
    return text.replace("start_0 ?", "start_0 ?*", 1)


def truncate(text):
    return text[: text.index(".param vp_start")]


def drop_node(text):
    return re.sub(r"^\.param lg_start=.*$", "", text, flags=re.MULTILINE)


# The committed start amplitude at 0 dBm, 10 kOhm, which the cap cases straddle
STORED_VP = float(re.search(r"^\.param vp_start=\{start_0 \? (\S+) :", N1_TABLE.read_text(), re.MULTILINE).group(1))

BAD_INPUTS = {
    "missing cell": {},
    "garbled table": {},
    "truncated table": {},
    "table without lg": {},
    "lines without restart nodes": {},
    "negative load": {"rload": "-10e3"},
    "unknown load": {"rload": "ten_k"},
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_input_fails(tmp_path, case):
    cell = CASES / "rect_rc_input.spice"
    table = tmp_path / "start.sp"
    table.write_text(N1_TABLE.read_text())
    params = dict(RUN_LENGTH, **BAD_INPUTS[case])
    if case == "missing cell":
        cell = tmp_path / "missing.spice"
    elif case == "garbled table":
        table.write_text(garble(N1_TABLE.read_text()))
    elif case == "truncated table":
        table.write_text(truncate(N1_TABLE.read_text()))
    elif case == "table without lg":
        table.write_text(drop_node(N1_TABLE.read_text()))
    deck = deck_text(tmp_path, cell, table, params)
    if case == "lines without restart nodes":
        deck = re.sub(r"^set restart_nodes = .*$", "", deck, flags=re.MULTILINE)
    run = failed_run(tmp_path, deck)
    print(f"{case}: {run.errors[:2]}")
    assert run.errors
    assert not run.lines


# Guards of the bench's settings

RLOAD_WORDS = "rload must be a positive resistance"
PIN_WORDS = "pin_dbm must lie between -40 and +20 dBm"
START_WORDS = "the start amplitude must lie between vp_floor and vp_cap"
RUNS_WORDS = "runs_max must lie between 1 and 10"
SLOPE_WORDS = "slope_start and slope_near must be at least 1 with near_ratio above 1 and pabs_tol above 0"
GAIN_WORDS = "gain_start must lie between 0.5 and 4"
LENGTH_WORDS = "the run length settings must be positive"
EXTEND_WORDS = "settle_limit must be above 0 and extend_periods at least 0"
SETTLE_WORDS = "the settling estimate needs"
POINTS_WORDS = "points_cap must be at least 256"

# Each guard's setting just past its limit, at it or just inside a strict one, and the words of its error.
# Counts of runs and periods step by one. The settle_noise cases sit on the settle_floor of RUN_LENGTH.
GUARD_EDGES = {
    "rload": ({"rload": 0}, {"rload": "1e-3"}, RLOAD_WORDS),
    "pin_dbm low": ({"pin_dbm": -40.01}, {"pin_dbm": -40}, PIN_WORDS),
    "pin_dbm high": ({"pin_dbm": 20.01}, {"pin_dbm": 20}, PIN_WORDS),
    "vp_floor": ({"vp_floor": 0}, {"vp_floor": "1e-12"}, START_WORDS),
    "vp_cap over vp_floor": ({"vp_start": 1, "vp_floor": 1, "vp_cap": 1},
                             {"vp_start": 1, "vp_floor": 1, "vp_cap": 1.0001}, START_WORDS),
    "vp_start over vp_floor": ({"vp_start": 1, "vp_floor": 1.0001}, {"vp_start": 1, "vp_floor": 1}, START_WORDS),
    "vp_start under vp_cap": ({"vp_start": 1, "vp_cap": 0.9999}, {"vp_start": 1, "vp_cap": 1}, START_WORDS),
    "stored start under vp_cap": ({"vp_cap": round(STORED_VP * 0.999, 6)}, {"vp_cap": round(STORED_VP * 1.0001, 6)},
                                  START_WORDS),
    "runs_max low": ({"runs_max": 0}, {"runs_max": 1}, RUNS_WORDS),
    "runs_max high": ({"runs_max": 11}, {"runs_max": 10}, RUNS_WORDS),
    "slope_start": ({"slope_start": 0.99}, {"slope_start": 1}, SLOPE_WORDS),
    "slope_near": ({"slope_near": 0.99}, {"slope_near": 1}, SLOPE_WORDS),
    "near_ratio": ({"near_ratio": 1}, {"near_ratio": 1.0001}, SLOPE_WORDS),
    "pabs_tol": ({"pabs_tol": 0}, {"pabs_tol": "1e-9"}, SLOPE_WORDS),
    "gain_start low": ({"gain_start": 0.49}, {"gain_start": 0.5}, GAIN_WORDS),
    "gain_start high": ({"gain_start": 4.01}, {"gain_start": 4}, GAIN_WORDS),
    "cout": ({"cout": 0}, {"cout": "1e-18"}, LENGTH_WORDS),
    "rout": ({"rout": 0}, {"rout": "1e-3"}, LENGTH_WORDS),
    "lead_tau": ({"lead_tau": 0}, {"lead_tau": "1e-9"}, LENGTH_WORDS),
    "window_tau": ({"window_tau": 0}, {"window_tau": "1e-9"}, LENGTH_WORDS),
    "window_min": ({"window_min": 0}, {"window_min": 1}, LENGTH_WORDS),
    "settle_limit": ({"settle_limit": 0}, {"settle_limit": "1e-9"}, EXTEND_WORDS),
    "extend_periods": ({"extend_periods": -1}, {"extend_periods": 0}, EXTEND_WORDS),
    "settle_floor": ({"settle_floor": 0}, {"settle_floor": "1e-12"}, SETTLE_WORDS),
    "settle_noise": ({"settle_noise": "0.99e-6"}, {"settle_noise": "1e-6"}, SETTLE_WORDS),
    "settle_vmin": ({"settle_vmin": 0}, {"settle_vmin": "1e-12"}, SETTLE_WORDS),
    "settle_stuck": ({"settle_stuck": 0.99}, {"settle_stuck": 1}, SETTLE_WORDS),
    "points_cap": ({"points_cap": 255}, {"points_cap": 256}, POINTS_WORDS),
}


def refused(run, words):
    """A run that printed its guard's error and no figures."""
    print(f"errors: {run.errors[:3]}")
    assert any(words in line for line in run.errors), f"no error line with {words!r}"
    assert not run.lines


def taken(run):
    """A run without errors that printed every figure once."""
    assert not run.errors, run.errors[:3]
    for name in FIGURES:
        run.figure(name)
    runs, vp = run.search()
    print(f"{runs} transients, vp {vp:.6g} V, first vp {run.first_amplitude():.6g} V")
    return run


@pytest.mark.parametrize("guard", GUARD_EDGES)
def test_setting_just_past_a_limit_fails(tmp_path, guard):
    past, _, words = GUARD_EDGES[guard]
    print(f"{guard}: {past}")
    refused(failed_run(tmp_path, deck_text(tmp_path, CASES / "rect_rc_input.spice", N1_TABLE, {**RUN_LENGTH, **past})),
            words)


@pytest.mark.parametrize("guard", GUARD_EDGES)
def test_input_at_a_limit_is_taken(tmp_path, guard):
    _, inside, _ = GUARD_EDGES[guard]
    print(f"{guard}: {inside}")
    run = taken(run_deck(tmp_path, CASES / "rect_rc_input.spice", N1_TABLE, {**RUN_LENGTH, "runs_max": 1, **inside}))
    if "vp_start" in inside:
        assert run.first_amplitude() == inside["vp_start"]


# Restart lists of the generated lines, which hold VOUT and at least one inner node. The two-node case
# restarts once.
RESTART_LISTS = {
    "two nodes": ("ic_vout ic_n1", "vout xdut.n1", True),
    "one node": ("ic_vout", "vout", False),
    "a parameter short": ("ic_vout ic_n1 ic_n2 ic_n3", "vout xdut.n1 xdut.n2 xdut.n3 xdut.lg", False),
    "a node short": ("ic_vout ic_n1 ic_n2 ic_n3 ic_lg", "vout xdut.n1 xdut.n2 xdut.n3", False),
}


@pytest.mark.parametrize("case", RESTART_LISTS)
def test_restart_lists_at_their_limits(tmp_path, case):
    params, nodes, is_taken = RESTART_LISTS[case]

    # The rows of the committed table alone, because its corner entries hold the five nodes of dickson2
    table = tmp_path / "start.sp"
    table.write_text(N1_TABLE.read_text().split("\n* Entries of each corner")[0] + "\n")
    deck = deck_text(tmp_path, CASES / "rect_rc_input.spice", table, {**RUN_LENGTH, "runs_max": 2, "pabs_tol": "1e-9"})
    for name, entries in (("restart_params", params), ("restart_nodes", nodes)):
        deck, count = re.subn(rf"^set {name} = \(.*\)$", f"set {name} = ( {entries} )", deck, flags=re.MULTILINE)
        assert count == 1, name
    print(f"{case}: params ( {params} ), nodes ( {nodes} )")
    if not is_taken:
        refused(failed_run(tmp_path, deck), "must set restart_nodes and restart_params")
        return
    run = taken(ngspice(tmp_path, deck))
    assert run.search()[0] == 2
    starts = START_LINE.findall(run.log)
    assert len(starts) == 1
    assert re.findall(r"(\S+) = ", starts[0]) == ["vp", "vout", "xdut.n1"]


# Longest run that the bench starts, in periods
LONGEST_RUN = 999999


def guards_only(text):
    """The body up to the end of its guards, where it prints the run lengths that it derived.

    An operating point stands in for the search, because batch ngspice fails a deck that runs nothing.
    """
    head = text[: text.index("* Set up the search in log amplitude and log power")]
    assert head.rstrip().endswith("if bad = 0")
    return head + "echo s_guards n_run = $&n_run n_extend = $&n_extend\nop\nend\n.endc\n"


@pytest.mark.parametrize("is_taken", [True, False], ids=["at the limit", "just past"])
@pytest.mark.parametrize("length", ["first run", "extension"])
def test_run_length_at_its_limit(tmp_path, length, is_taken):
    # Set the lead so that the lead and three windows make the longest run, or one period more
    _, window = window_times(10e3)
    windows = 3 * round(window / PERIOD)
    lead = LONGEST_RUN - windows + (0 if is_taken else 1)
    tau = 5e-12 * 10e3 * 3e3 / (10e3 + 3e3)
    if length == "first run":
        settings = {"lead_tau": repr((lead - 0.5) / (tau * F_RF))}
    else:
        settings = {"extend_periods": lead}
    params = {**RUN_LENGTH, "runs_max": 1, **settings}
    print(f"{length}: {lead} periods of lead and {windows} of windows, {settings}")

    # A first run of a million periods takes hours, so its cases stop after the guards
    body = guards_only(BODY.read_text()) if length == "first run" else None
    deck = deck_text(tmp_path, CASES / "rect_rc_input.spice", N1_TABLE, params, body=body)
    if not is_taken:
        run = failed_run(tmp_path, deck)
        refused(run, "a run of more than 999999 periods is out of reach")
        assert "s_guards" not in run.log
        return
    if length == "first run":
        run = ngspice(tmp_path, deck)
        assert not run.errors, run.errors[:3]
        found = re.findall(r"^s_guards n_run = (\S+) n_extend = \S+\s*$", run.log, re.MULTILINE)
        assert len(found) == 1, "no guard line"
        assert number(found[0], "n_run") == LONGEST_RUN
        return

    # The extension's guard holds back nothing else, so one run of the usual length follows
    run = taken(ngspice(tmp_path, deck))
    assert run_periods(run) == [round(window_times(10e3)[0] / PERIOD)]


# Generated blocks on the kit's models

KIT_BLOCKS = {
    "one stage": (lambda: variant(stages=1), 0, 10e3),
    "three stages": (lambda: variant(stages=3), 0, 10e3),
    "shunt at n1": (lambda: variant(form="shunt_n1"), 3, 100e3),
}

# Test-only lines that write n1 and lg over the last run and the bounds of its settled window
N1_WINDOW = """.control
if const.bench_ok = 1
write n1_run.raw v(xdut.n1) v(xdut.lg)
echo n1_window $&s_first $&s_last
end
.endc
"""


def kit_block_deck(folder, name):
    make, pin_dbm, rload = KIT_BLOCKS[name]
    rectifier = make()
    folder.mkdir()
    cell = rectifier.write_schematic(folder / f"{rectifier.name}.spice")
    start = folder / "start.sp"
    start.write_text(start_text(rectifier.start_names(), rectifier.start_rows(), ["Rough start."]))
    deck = folder / "rect.sp"
    deck.write_text(deck_text(folder, cell, start, {"pin_dbm": pin_dbm, "rload": f"{rload:g}"},
                              rectifier=rectifier, kit=True, after=N1_WINDOW))
    print(f"running {name} at tt, {pin_dbm:+g} dBm, {rload:g} Ohm in {folder}", flush=True)
    return rectifier, deck


@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    work = tmp_path_factory.mktemp("kit_blocks")
    blocks = {name: kit_block_deck(work / name.replace(" ", "_"), name) for name in KIT_BLOCKS}
    runs = ngspice_pair([deck for _, deck in blocks.values()], kit=True)
    found = {}
    for (name, (rectifier, _)), run in zip(blocks.items(), runs):
        if not run.errors and "settle_error_pct" in run.lines:
            run.report(name)
        found[name] = (rectifier, run)
    return found


@pytest.mark.parametrize("name", KIT_BLOCKS)
def test_kit_block_prints_every_peak(kit_runs, name):
    rectifier, run = kit_runs[name]
    assert not run.errors, run.errors[:3]
    devices = [element.name.lower() for element in rectifier.mosfets()]
    print(f"{name}: {', '.join(devices)}")
    assert len(devices) == 2 * rectifier.stages + 1
    for peak in PEAKS:
        printed = sorted(prefix for prefix, _ in run.lines.get(peak, []))
        assert printed == sorted(devices), f"{peak}: printed for {printed}"
        for device in devices:
            value = run.peak(peak, device)
            assert math.isfinite(value) and value >= 0, f"{device}.{peak} = {value}"
    for figure in FIGURES:
        assert len(run.lines[figure]) == 1, figure


def test_three_stages_on_target_and_settled(kit_runs):
    _, run = kit_runs["three stages"]
    assert not run.errors
    print(f"three stages: PCE {run.figure('pce_pct'):.4g} %, Vout {run.figure('vout_v'):.4g} V")
    assert run.figure("pce_pct") > 0
    assert run.figure("vout_v") > 0
    assert abs(run.figure("pabs_error_pct")) <= 1
    assert run.figure("settle_error_pct") <= 0.2


def test_shunt_at_n1_on_target_and_settled(kit_runs):
    _, run = kit_runs["shunt at n1"]
    assert not run.errors
    print(f"shunt at n1: PCE {run.figure('pce_pct'):.4g} %, Vout {run.figure('vout_v'):.4g} V, "
          f"ML1 |Vds| {run.peak('vds_peak_v', 'ml1'):.4g} V, |Vgs| {run.peak('vgs_peak_v', 'ml1'):.4g} V")
    assert abs(run.figure("pabs_error_pct")) <= 1
    assert run.figure("settle_error_pct") <= 0.2


@pytest.mark.parametrize("name", ["three stages", "shunt at n1"])
def test_d1_peak_against_its_cathode(kit_runs, name):
    # D1 runs from VSS to n1, so its |Vds| peak is the largest |V(n1)| over the settled window
    rectifier, run = kit_runs[name]
    assert not run.errors
    bounds = re.search(r"^n1_window (\S+) (\S+)\s*$", run.log, re.MULTILINE)
    assert bounds, "no window bounds in the log"
    first, last = (int(float(value)) for value in bounds.groups())
    vectors = run.run.vectors("n1_run.raw", ["v(xdut.n1)", "v(xdut.lg)"])
    n1 = list(vectors["v(xdut.n1)"][first:last + 1])
    lg = list(vectors["v(xdut.lg)"][first:last + 1])
    hand = max(abs(volts) for volts in n1)
    print(f"{name}: {len(n1)} points, n1 from {min(n1):.4f} V to {max(n1):.4f} V, "
          f"hand {hand:.6g} V, bench {run.peak('vds_peak_v', 'd1'):.6g} V")
    assert len(n1) > 64
    assert min(n1) < 0 < max(n1)
    assert run.peak("vds_peak_v", "d1") == pytest.approx(hand, rel=1e-4)
    assert run.peak("vsb_peak_v", "d1") == pytest.approx(hand, rel=1e-4)

    # ML1 of the n1 form sees the same drain, and its gate-drain voltage wins while n1 is below VSS
    if rectifier.limiter.form == "shunt_n1":
        gate_source = max(abs(volts) for volts in lg)
        gate_drain = max(abs(gate - drain) for gate, drain in zip(lg, n1))
        print(f"ML1: |Vgs| {gate_source:.6g} V, |Vgd| {gate_drain:.6g} V, bench {run.peak('vgs_peak_v', 'ml1'):.6g} V")
        assert run.peak("vds_peak_v", "ml1") == pytest.approx(hand, rel=1e-4)
        assert gate_drain > gate_source
        assert run.peak("vgs_peak_v", "ml1") == pytest.approx(gate_drain, rel=1e-4)


def test_isolated_wells_run_through_the_bench(tmp_path):
    # dickson2 with D2 to D4 in isolated p-wells at tt, 0 dBm, 10 kOhm on the kit's models
    rectifier = variant(bodies=["VSS", "anode", "anode", "anode"])
    cell = rectifier.write_schematic(tmp_path / "dickson2.spice")
    start = tmp_path / "start.sp"
    start.write_text(start_text(rectifier.start_names(), rectifier.start_rows(), ["Rough start."]))
    run = failed_run(tmp_path, deck_text(tmp_path, cell, start, {"pin_dbm": 0, "rload": "10e3"},
                                         rectifier=rectifier, kit=True), kit=True)
    stopped = re.search(r"Timestep too small.*", run.log)
    print(f"isolated D2 to D4: errors {run.errors[:2]}, ngspice: {stopped.group(0) if stopped else 'no step failure'}")
    assert not run.errors
    assert abs(run.figure("pabs_error_pct")) <= 1


# Time steps under the kit's RF model

STEPS = "{1/(4096*f_rf)} {run_periods/f_rf} 0 {1/(128*f_rf)}"
WIDE_STEPS = "{1/(64*f_rf)} {run_periods/f_rf} 0 {1/(64*f_rf)}"
WIDE_LARGEST_STEP = "{1/(4096*f_rf)} {run_periods/f_rf} 0 {1/(64*f_rf)}"
RF_CASES = {
    "shunt": ("rect_rf_shunt.spice", {"vp": 1.26, "vout": 2.018, "lg": 1.211}, {"pin_dbm": 3, "rload": "100e3"}),
    "reverse": ("rect_rf_reverse.spice", {"vp": 1.5, "vout": 1.0}, {"pin_dbm": 3, "rload": "10e3"}),
}


def run_rf_case(folder, name, steps=STEPS):
    case, start, params = RF_CASES[name]
    text = BODY.read_text()
    assert text.count(STEPS) == 1
    folder.mkdir()
    table = start_table(folder / "start.sp", **start)
    deck = deck_text(folder, CASES / case, table, {**params, "runs_max": 1}, body=text.replace(STEPS, steps), kit=True)

    # A collapsed step can end ngspice with exit 1, and its log is what the case reads
    try:
        run = ngspice(folder, deck, kit=True)
    except NgspiceError as error:
        if steps == STEPS:
            raise
        run = Run(error.log)
    print(f"RF {name}, steps {steps}: errors {run.errors[:2]}", flush=True)
    return run


@pytest.mark.parametrize("name", RF_CASES)
def test_rf_model_runs_with_the_bench_steps(tmp_path, name):
    run = run_rf_case(tmp_path / name, name)
    assert "Timestep too small" not in run.log
    assert not run.errors
    assert len(run.lines["vout_v"]) == 1


@pytest.mark.parametrize("name, steps", [("shunt", WIDE_STEPS), ("reverse", WIDE_LARGEST_STEP)])
def test_rf_model_collapses_with_wider_steps(tmp_path, name, steps):
    # Each case catches its hazard: the steps of the bench before the RF model fail where the bench's pass
    run = run_rf_case(tmp_path / name, name, steps)
    assert "Timestep too small" in run.log


# Initial conditions that KLU drops

def test_dropped_initial_condition_fails(tmp_path):
    # A node that only a source drives has no element for its .ic, and KLU only warns
    cell = tmp_path / "bare_source.spice"
    cell.write_text((CASES / "rect_sources.spice").read_text().replace("VN1 n1_source VSS", "VN1 n1 VSS")
                    .replace("RN1 n1_source n1 1m\n", ""))
    start = start_table(tmp_path / "start.sp", vp=0.8, vout=1.0, n1=0.3, n2=0.9, n3=1.2, lg=0.55)
    run = failed_run(tmp_path, deck_text(tmp_path, cell, start, {**RUN_LENGTH, "runs_max": 1}))
    print(f"bare source: {run.errors[:1]}")
    assert any("needed element" in line for line in run.errors)
    assert ERROR_LINE.search(run.log)


# Cap on the time points of a transient

@pytest.mark.parametrize("points_cap, cut", [(256, True), (2048, False)])
def test_transient_stops_at_the_point_cap(tmp_path, points_cap, cut):
    # About 290 points a period: the largest step and the breakpoints of a 100 GHz pulse
    start = start_table(tmp_path / "start.sp", vp=1.0)
    deck = deck_text(tmp_path, CASES / "rect_fine_steps.spice", start,
                     {**RUN_LENGTH, "runs_max": 1, "points_cap": points_cap})
    run = failed_run(tmp_path, deck) if cut else ngspice(tmp_path, deck)
    print(f"cap {points_cap}: errors {run.errors[:1]}")
    if cut:
        assert any("stopped at the cap of" in line for line in run.errors)
        assert not run.lines
    else:
        taken(run)


@pytest.mark.parametrize("lead, code", [("0", 2), ("-1", 2), ("nan", 2), ("x", 2)])
def test_refresh_refuses_a_bad_lead(tmp_path, capsys, lead, code):
    refresh = load_refresh()
    table = tmp_path / "start.sp"
    try:
        found = refresh.main([str(N1), "--cell", str(CASES / "rect_sources.spice"), "--table", str(table),
                              "--lead-tau", lead])
    except SystemExit as error:
        found = error.code
    print(capsys.readouterr().err)
    assert found == code
    assert not table.exists()


def test_refresh_runs_with_its_lead(tmp_path, monkeypatch):
    # A lead just above 0 runs, every deck carries it after the bench's own, and the header names it
    refresh = load_refresh()
    decks = []

    def run_decks(found, **options):
        decks.extend(deck.read_text() for deck in found)
        return original(found, **options)

    original = refresh.run_decks
    monkeypatch.setattr(refresh, "run_decks", run_decks)
    table = tmp_path / "start.sp"
    code = refresh.main([str(N1), "--cell", str(CASES / "rect_sources.spice"), "--table", str(table),
                         "--workers", "4", "--lead-tau", "0.01"])
    assert code == 0
    assert len(decks) == 20
    assert all(text.rstrip().endswith(".param lead_tau=0.01\n.end") for text in decks)
    assert "* Each run took a lead of 0.01 output time constants (--lead-tau).\n" in table.read_text()
    for (pin_dbm, _), row in zip(CONDITIONS, stored_rows(table.read_text())):
        check_sources_start(pin_dbm, list(row.values()))


@pytest.mark.parametrize("pin_dbm, rload, lead_tau", [(3, 10e3, 3), (3, 100e3, 1), (0, 10e3, 1), (2.9, 10e3, 1),
                                                      (3, 11e3, 1)])
def test_driven_block_takes_its_lead_at_the_stress_condition(tmp_path, pin_dbm, rload, lead_tau):
    # The committed driven dickson2 on the stand-in, with a resistor on every inner node that it
    # lacks: three output time constants of lead at +3 dBm into 10 kOhm, the body's one elsewhere
    assert DICKSON2.limiter.driven
    start = start_table(tmp_path / "start.sp", vp=1.0, rectifier=DICKSON2)
    settings = {"pin_dbm": f"{pin_dbm:g}", "rload": f"{rload:g}", "runs_max": 1}
    deck = deck_text(tmp_path, dickson2_stand_in(tmp_path), start, settings, rectifier=DICKSON2)
    assert ".param slope_near=20\n" in deck
    run = ngspice(tmp_path, deck)
    assert not run.errors
    farad, ohm = re.search(r"^\.param cout=(\S+)p rout=(\S+)$", deck, re.MULTILINE).groups()
    periods = round(window_times(rload, float(farad) * 1e-12, float(ohm), lead_tau, 0.5, 8)[0] / PERIOD)
    print(f"{pin_dbm:+g} dBm, {rload:g} Ohm: {first_run_periods(run)} periods, expected {periods}")
    assert first_run_periods(run) == periods


def test_driven_lead_falls_back_to_the_body_lead():
    (comment, name, value), = [line for line in DICKSON2.search_lines if line[1] == "lead_tau"]
    assert value.endswith(f" : {body_lead_tau():g}}}")


@pytest.mark.parametrize("ratio, slope", [(1.98, 20), (2.02, 4), (1 / 1.98, 20), (1 / 2.02, 4)])
def test_first_step_takes_the_near_slope_within_near_ratio(tmp_path, ratio, slope):
    # The resistive stand-in absorbs Vp^2 / 2 kOhm, so a start at sqrt(2 ratio) V absorbs ratio times
    # the 1 mW of 0 dBm; the step to the second run shows the slope that the search took
    vp = math.sqrt(2 * ratio)
    start = start_table(tmp_path / "start.sp", vp=round(vp, 6))
    run = run_deck(tmp_path, CASES / "rect_rc_input.spice", start,
                   dict(RUN_LENGTH, runs_max=2, slope_near=20, near_ratio=2))
    assert not run.errors
    found = re.findall(r"^s_run (\d) vp = (\S+) periods = \S+ pabs = (\S+) ", run.log, re.MULTILINE)
    assert [index for index, *_ in found] == ["1", "2"], found
    (_, vp1, pabs1), (_, vp2, _) = found
    taken = -math.log(float(pabs1) / 1e-3) / math.log(float(vp2) / float(vp1))
    print(f"power {float(pabs1) * 1e3:.4f} mW at {vp1} V, next {vp2} V: slope {taken:.3f}, expected {slope}")
    assert taken == pytest.approx(slope, rel=0.01)
