# Step bench of a limited block

import math
from pathlib import Path

import numpy
import pytest

from allstagesizer import load
from allstagesizer.spice import NgspiceError, Run, run_deck
from scripts import load_script

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dickson2.toml"
STEP = load_script(ROOT / "benches" / "limiter_step.py", "limiter_step")
F_RF = STEP.F_RF


def exponential(periods_per_tau, count, start=0.5, final=1.0):
    """Period means of a first-order step from start to final."""
    return final - (final - start) * numpy.exp(-numpy.arange(count) / periods_per_tau)


def test_exponential_settles_where_the_hand_gives():
    # From 0.5 to 1 the rest falls to 0.2 % of 1 after ln(0.5/0.002) = 5.52 time constants
    found = STEP.settling(exponential(50, 600), 50)
    print(f"settled after {found.tau:.3f} tau to {found.final:.6f}, hand {math.log(250):.3f}")
    assert found.tau == pytest.approx(math.log(250), abs=1 / 50)
    assert found.final == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("high, low", [(30, 200), (200, 30)])
def test_last_period_outside_the_band_sets_the_time(high, low):
    series = numpy.ones(400)
    series[high] = 1.01
    series[low] = 0.99
    found = STEP.settling(series, 20)
    print(f"1.01 at {high}, 0.99 at {low}: {found.tau} tau")
    assert found.tau == pytest.approx(201 / 20)


@pytest.mark.parametrize("offset, settled", [(0.00199, True), (0.00201, False)], ids=["at the band", "past it"])
def test_band_edge(offset, settled):
    series = numpy.ones(400)
    series[100] = 1 + offset
    found = STEP.settling(series, 20)
    print(f"offset {offset}: {found.tau} tau")
    assert found.tau == pytest.approx(101 / 20 if not settled else 0)


def test_final_window_outside_the_band_is_not_settled():
    found = STEP.settling(exponential(400, 600), 50)
    assert found.tau is None


@pytest.mark.parametrize("series, words", [([], "empty"), ([1.0, math.nan] * 50, "finite"),
                                           ([1.0] * 10, "shorter than two windows")])
def test_bad_series_fails(series, words):
    with pytest.raises(STEP.StepError, match=words):
        STEP.settling(series, 20)


def test_period_series_of_a_sine():
    # Mean and half peak to peak of an offset sine, sampled unevenly
    period = 1 / F_RF
    time = numpy.sort(numpy.concatenate((numpy.linspace(0, 10 * period, 1201), [3.3e-10, 1.7e-9])))
    values = 0.4 + 0.25 * numpy.sin(2 * math.pi * F_RF * time)
    means, swings = STEP.period_series(time, values, 0.0, 10, period)
    print(f"means {means.min():.6f} to {means.max():.6f}, swings {swings.min():.6f} to {swings.max():.6f}")
    assert means == pytest.approx(numpy.full(10, 0.4), abs=1e-5)
    assert swings == pytest.approx(numpy.full(10, 0.25), rel=1e-3)
    with pytest.raises(STEP.StepError, match="does not cover"):
        STEP.period_series(time, values, 0.0, 11, period)


def test_output_tau_of_the_rect_bench():
    rectifier = load(DESIGN)
    rout = rectifier.output_resistance_ohm
    assert STEP.output_tau(rectifier, 100e3) == pytest.approx(rectifier.output_capacitor.farad / (1 / 100e3 + 1 / rout))


def test_missing_raw_file_fails(tmp_path):
    deck = tmp_path / "step.sp"
    deck.write_text("* empty\n")
    with pytest.raises(NgspiceError, match="wrote no step.raw"):
        STEP.read_run(Run(deck, ""), load(DESIGN))


def test_step_against_a_hand_calculation(tmp_path):
    # A rectified RC stepped from 0.5 V to 1 V and back settles after tau ln(0.5/0.002) going up and
    # tau ln(0.5/0.001) coming back, tau being CF times 1 kOhm parallel 100 kOhm parallel 2 MOhm
    rectifier = load(DESIGN)
    body = tmp_path / "body.sp"
    body.write_text(STEP.BODY.read_text())
    tau = 8.25e-12 / (1 / 1e3 + 1 / 100e3 + 1 / 2e6)
    count = math.ceil(12 * tau * F_RF)
    params = {"rload": "100e3", "vp_low": "0.5", "vp_high": "1", "n_low": count, "n_high": count, "n_back": count}
    deck = STEP.step_deck(rectifier, tmp_path / "run", "rectified RC", ROOT / "tests/cases/step_rectified_rc.spice",
                          body, [("vout", 0.5 * 2 / math.pi * 100e3 / 101e3)], params)
    waves = STEP.read_run(run_deck(deck, kit=True), rectifier)
    per_tau = tau * F_RF
    up = STEP.segment_row(waves, count / F_RF, count, per_tau)
    back = STEP.segment_row(waves, 2 * count / F_RF, count, per_tau)
    print(f"up: {up}\nback: {back}\nhand: {math.log(250):.3f} and {math.log(500):.3f} tau")
    assert up["vout_tau"] == pytest.approx(math.log(250), abs=1.5 / per_tau)
    assert back["vout_tau"] == pytest.approx(math.log(500), abs=1.5 / per_tau)
    assert up["lg_tau"] == pytest.approx(up["vout_tau"], abs=1.5 / per_tau)
    assert up["n1_tau"] == back["n1_tau"] == 0
    assert up["n1_amplitude_v"] == pytest.approx(1.0, rel=1e-3) and back["n1_amplitude_v"] == pytest.approx(0.5, rel=1e-3)
    gain = 2 / math.pi * (1 / (1 / 100e3 + 1 / 2e6)) / (1e3 + 1 / (1 / 100e3 + 1 / 2e6))
    assert up["vout_v"] == pytest.approx(gain, rel=1e-3) and back["vout_v"] == pytest.approx(gain / 2, rel=1e-3)


@pytest.mark.parametrize("case, words", [
    ("missing cell", "no file at"),
    ("missing start", "no file at"),
    ("unknown corner", "is not in the specification"),
    ("stack limiter", "has no limiter gate lg"),
    ("no workers", "--workers must be 1 or more"),
])
def test_bad_input_fails(tmp_path, capsys, case, words):
    design = DESIGN
    arguments = ["--folder", str(tmp_path / "run"), "--corners", "tt"]
    if case == "missing cell":
        arguments += ["--cell", str(tmp_path / "absent.spice")]
    elif case == "missing start":
        arguments += ["--start", str(tmp_path / "absent.sp")]
    elif case == "unknown corner":
        arguments[-1] = "nokit"
    elif case == "stack limiter":
        design = tmp_path / "dickson2.toml"
        head, _, _ = DESIGN.read_text().partition("[limiter]")
        design.write_text(head + '[limiter]\nform = "stack"\ncount = 2\n\n[limiter.device]\nfinger_width_um = 1.0\n'
                          'length_um = 0.13\nfingers = 1\n')
    else:
        arguments += ["--workers", "0"]
    code = STEP.main([str(design), *arguments])
    error = capsys.readouterr().err.strip()
    print(f"{case}: exit {code}, {error}")
    assert code == 1 and words in error and "Traceback" not in error
