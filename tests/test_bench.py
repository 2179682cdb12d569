"""Arithmetic of benches/rect.sp on stand-ins for dickson2."""

import importlib.util
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rect.sp"
TABLE = ROOT / "benches" / "rect_start.sp"
CASES = Path(__file__).resolve().parent / "cases"

F_RF = 2.45e9
PERIOD = 1 / F_RF
FIGURES = ["pce_pct", "vout_v", "ripple_mv", "pabs_uw", "pabs_error_pct", "pabs_ratio",
           "settle_error_pct"]
PEAKS = ["vds_peak_v", "vgs_peak_v"]
DEVICES = ["d1", "d2", "d3", "d4", "ml1"]

# Run length and search settings pinned for the hand calculations
RUN_LENGTH = {"cout": "5p", "rout": "3k", "lead_tau": 4, "window_tau": 0.5, "window_min": 8,
              "settle_floor": 1e-6, "settle_stuck": 1000, "pabs_tol": 0.003, "slope_start": 4}

FIGURE_LINE = re.compile(r"^(?:([a-z]+[0-9]+)\.)?([a-z_]+) = (\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)
SEARCH_LINE = re.compile(r"^s_search runs = (\S+) vp = (\S+)", re.MULTILINE)
FIRST_RUN_LINE = re.compile(r"^s_run 1 vp = (\S+)", re.MULTILINE)


class Run:
    """One ngspice run of the deck: its log and its figures."""

    def __init__(self, log):
        self.log = log
        self.errors = [line for line in log.splitlines() if ERROR_LINE.match(line)]
        self.lines = {}
        for line in log.splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(2) in FIGURES + PEAKS:
                self.lines.setdefault(match.group(2), []).append((match.group(1), match.group(3)))

    def figure(self, name):
        (device, value), = self.lines[name]
        assert device is None
        return float(value)

    def peak(self, name, device):
        values = [float(value) for prefix, value in self.lines[name] if prefix == device]
        assert len(values) == 1
        return values[0]

    def search(self):
        match = SEARCH_LINE.search(self.log)
        assert match, "no search line"
        return int(float(match.group(1))), float(match.group(2))

    def first_amplitude(self):
        match = FIRST_RUN_LINE.search(self.log)
        assert match, "no first run line"
        return float(match.group(1))


def start_table(path, vp, vout=0, n1=0, n2=0, n3=0):
    path.write_text("* rect.sp start values for a stand-in\n"
                    f".param vp_start={vp} vout_start={vout} n1_start={n1} "
                    f"n2_start={n2} n3_start={n3}\n")
    return path


def run_deck(tmp_path, cell, start, params=None, deck=None):
    """Run a copy of the deck as signoff does: kit lines dropped, cell and table given."""
    text = (deck or DECK.read_text())
    assert ".include ../cells/dickson2.spice" in text and ".include rect_start.sp" in text
    lines = [line for line in text.splitlines() if not line.lower().startswith(".lib ")]
    text = "\n".join(lines) + "\n"
    text = text.replace(".include ../cells/dickson2.spice", f".include {cell}")
    text = text.replace(".include rect_start.sp", f".include {start}")
    head, tail = text.rsplit("\n.end", 1)
    settings = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    (tmp_path / "rect.sp").write_text(f"{head}\n{settings}.end{tail}")
    result = subprocess.run(["ngspice", "-b", "rect.sp"], cwd=tmp_path, capture_output=True,
                            text=True, check=False)
    (tmp_path / "run.log").write_text(result.stdout + result.stderr)
    return Run(result.stdout + result.stderr)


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
    start = start_table(work / "start.sp", vp=0.8, vout=1.0, n1=0.3, n2=0.9, n3=1.2)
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


def test_peaks_per_device(sources_run):
    run = sources_run

    # n1 = 0.3 + 0.5 sin, n2 = 0.9, n3 = 1.2 + 0.45 sin, Vout = 1 + 5m sin, lg = 0.55
    expected = {"d1": 0.8, "d2": 1.1, "d3": 0.75, "d4": 0.645, "ml1": 1.005}
    for device, value in expected.items():
        assert run.peak("vds_peak_v", device) == pytest.approx(value, rel=3e-3), device
    expected["ml1"] = 0.55
    for device, value in expected.items():
        assert run.peak("vgs_peak_v", device) == pytest.approx(value, rel=3e-3), device


def test_each_figure_printed_once(sources_run):
    run = sources_run
    for name in FIGURES:
        assert len(run.lines[name]) == 1, name
        assert run.lines[name][0][0] is None, name
    for name in PEAKS:
        devices = [prefix for prefix, _ in run.lines[name]]
        assert sorted(devices) == sorted(DEVICES), name
    for values in run.lines.values():
        assert all(math.isfinite(float(value)) for _, value in values)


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
    text = DECK.read_text()
    assert text.count(old) == 1
    start = start_table(tmp_path / "start.sp", vp=1.0)
    run = run_deck(tmp_path, CASES / "rect_rc_input.spice", start, RUN_LENGTH,
                   deck=text.replace(old, new))
    with pytest.raises(AssertionError):
        check_rc_input(run)


# Settling estimate

@pytest.mark.parametrize("cout, within_limit", [(1.6e-12, True), (2.4e-12, False),
                                                 (100e-12, False)])
def test_settling_of_rc_charge(tmp_path, cout, within_limit):
    start = start_table(tmp_path / "start.sp", vp=1.0)
    run = run_deck(tmp_path, CASES / "rect_rc_charge.spice", start,
                   dict(RUN_LENGTH, case_cout=f"{cout:g}"))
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
    run = run_deck(tmp_path, CASES / "rect_ramp.spice", start, RUN_LENGTH)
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


def test_swing_is_not_settled(tmp_path):
    t_end, window = window_times(10e3)
    swing_hz = 1 / (2 * window)
    start = start_table(tmp_path / "start.sp", vp=1.0, vout=1.0)
    run = run_deck(tmp_path, CASES / "rect_swing.spice", start,
                   dict(RUN_LENGTH, case_swing_hz=f"{swing_hz:.9g}"))
    assert not run.errors

    # Steps that change sign are reported as 1000 times both steps
    omega = 2 * math.pi * swing_hz

    def mean_over(start_time, end_time):
        return 1 + 0.02 * (math.cos(omega * start_time) - math.cos(omega * end_time)) / (
            omega * (end_time - start_time))

    means = window_means(mean_over, t_end, window)
    steps = [means[1] - means[0], means[2] - means[1]]
    assert steps[0] * steps[1] < 0
    expected = 100 * 1000 * (abs(steps[0]) + abs(steps[1])) / means[2]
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


def test_starved_block_prints_at_cap(tmp_path):
    start = start_table(tmp_path / "start.sp", vp=1.0)
    run = run_deck(tmp_path, CASES / "rect_starved.spice", start, RUN_LENGTH)
    assert not run.errors
    runs, vp = run.search()

    # 3 V into 100 kOhm absorbs 45 uW
    assert vp == pytest.approx(3.0, rel=1e-6)
    assert runs < 10
    assert run.figure("pabs_uw") == pytest.approx(45.0, rel=3e-3)
    assert run.figure("pabs_error_pct") == pytest.approx(100 * (45e-6 / 1e-3 - 1), abs=0.05)
    for name in FIGURES:
        assert len(run.lines[name]) == 1, name


@pytest.mark.parametrize("case_cout", [1e-12, 20e-12])
def test_slow_block_is_settled_or_flagged(tmp_path, case_cout):
    start = start_table(tmp_path / "start.sp", vp=1.5)
    run = run_deck(tmp_path, CASES / "rect_memory.spice", start,
                   dict(RUN_LENGTH, case_cout=f"{case_cout:g}"))
    assert not run.errors
    runs, vp = run.search()

    # Settled, the block absorbs Vp^3/(2000 pi), so 1 mW needs Vp = (2 pi)^(1/3)
    settled_vp = (2 * math.pi) ** (1 / 3)
    on_target = abs(run.figure("pabs_error_pct")) <= 1
    settled = run.figure("settle_error_pct") <= 0.2
    print(f"Cout {case_cout:g}: {runs} transients, vp {vp:.5g} V against {settled_vp:.5g} V, "
          f"pabs error {run.figure('pabs_error_pct'):.3g} %, settle error {run.figure('settle_error_pct'):.3g} %")
    if on_target and settled:
        assert vp == pytest.approx(settled_vp, rel=0.005)
    assert on_target and settled or case_cout > 1e-12


def test_falling_output_reports_its_error_as_a_magnitude(tmp_path):
    start = start_table(tmp_path / "start.sp", vp=1.0, vout=2.0)
    cout = 2.4e-12
    run = run_deck(tmp_path, CASES / "rect_rc_charge.spice", start,
                   dict(RUN_LENGTH, case_cout=f"{cout:g}"))
    assert not run.errors

    # Vout = 1 + exp(-t/tau) from a pre-charge of 2 V, so the rest is below the window mean
    tau = cout * 5e3
    t_end, window = window_times(10e3)

    def mean_over(start_time, end_time):
        return 1 + tau / (end_time - start_time) * (
            math.exp(-start_time / tau) - math.exp(-end_time / tau))

    last = window_means(mean_over, t_end, window)[2]
    remaining_pct = 100 * (last - 1) / last
    print(f"falling: hand {remaining_pct:.6g} %, bench {run.figure('settle_error_pct'):.6g} %")
    assert run.figure("vout_v") == pytest.approx(last, rel=1e-4)
    assert run.figure("settle_error_pct") == pytest.approx(remaining_pct, rel=0.02)
    assert run.figure("settle_error_pct") > 0.2


# Run length of the committed design

def test_run_length_follows_output_capacitor():
    from allstagesizer import load

    deck = re.search(r"^\.param cout=(\S+)p ", DECK.read_text(), re.MULTILINE)
    assert deck, "no cout setting in the deck"
    farad = load(ROOT / "designs" / "dickson2.toml").output_capacitor.farad
    print(f"deck {deck.group(1)} pF, design {farad * 1e12:.3f} pF")
    assert float(deck.group(1)) * 1e-12 == pytest.approx(farad, rel=0.05)


# Start table

def load_refresh():
    spec = importlib.util.spec_from_file_location("refresh_start",
                                                  ROOT / "benches" / "refresh_start.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("pin_dbm, rload, row", [(0, 10e3, 0), (-10, 100e3, 1), (3, 10e3, 2),
                                                 (3, 100e3, 3), (1, 30e3, None)])
def test_start_table_selects_condition(tmp_path, pin_dbm, rload, row):
    refresh = load_refresh()
    starts = [[1.1, 1.4, 0.5, 0.7, 1.1], [0.8, 1.0, 0.3, 0.5, 0.8],
              [1.2, 1.7, 0.6, 0.9, 1.4], [1.3, 1.9, 0.7, 1.0, 1.6]]
    table = tmp_path / "start.sp"
    table.write_text(refresh.table_text(starts))
    run = run_deck(tmp_path, CASES / "rect_rc_input.spice", table,
                   dict(RUN_LENGTH, pin_dbm=pin_dbm, rload=f"{rload:g}", runs_max=1))
    assert not run.errors
    expected = starts[row][0] if row is not None else 1.1 * 10**(pin_dbm / 20)
    assert run.first_amplitude() == pytest.approx(expected, rel=1e-5)


def test_committed_start_table(tmp_path):
    run = run_deck(tmp_path, CASES / "rect_rc_input.spice", TABLE,
                   dict(RUN_LENGTH, runs_max=1))
    assert not run.errors
    stored = re.search(r"^\.param vp_start=\{start_0 \? (\S+) :", TABLE.read_text(), re.MULTILINE)
    assert stored
    assert run.first_amplitude() == pytest.approx(float(stored.group(1)), rel=1e-5)


# Missing or garbled input

def garble(text):
    return text.replace("start_0 ?", "start_0 ?*", 1)


def truncate(text):
    return text[: text.index(".param vp_start")]


@pytest.mark.parametrize("case", ["missing cell", "garbled table", "truncated table",
                                  "negative load", "power out of range", "too many runs",
                                  "unknown load"])
def test_bad_input_fails(tmp_path, case):
    cell = CASES / "rect_rc_input.spice"
    table = tmp_path / "start.sp"
    table.write_text(TABLE.read_text())
    params = dict(RUN_LENGTH)
    if case == "missing cell":
        cell = tmp_path / "missing.spice"
    elif case == "garbled table":
        table.write_text(garble(TABLE.read_text()))
    elif case == "truncated table":
        table.write_text(truncate(TABLE.read_text()))
    elif case == "negative load":
        params["rload"] = "-10e3"
    elif case == "power out of range":
        params["pin_dbm"] = 99
    elif case == "too many runs":
        params["runs_max"] = 11
    elif case == "unknown load":
        params["rload"] = "ten_k"
    run = run_deck(tmp_path, cell, table, params)
    print(f"{case}: {run.errors[:2]}")
    assert run.errors
    assert not run.lines
