# Analytic model and its agreement with ngspice

import dataclasses
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from allstagesizer import load
from allstagesizer.model import (CONDITIONS, TABLE, DiodeTable, ModelError, estimate, limiter_current, load_table,
                                 parse_table, start_text, worst, write_start)

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dickson2.toml"
CELL = ROOT / "cells" / "dickson2.spice"
BODY = ROOT / "benches" / "rect.sp"
LIMITER_DECK = ROOT / "benches" / "limiter_dc.sp"

# Agreement that the model must keep with ngspice. Ripple has a looser band, because
# the model adds its two parts without their waveforms.
BAND = 0.10
RIPPLE_BAND = 0.25

# KLU only warns where it drops an initial condition, and the run then goes on from a wrong start
ERROR_LINE = re.compile(r"^\s*(error\b|warning: the needed element doesn't exist)", re.MULTILINE | re.IGNORECASE)
NUMBER = r"([-+0-9.eE]+)"


@pytest.fixture(scope="module")
def rectifier():
    return load(DESIGN)


@pytest.fixture(scope="module")
def table():
    return load_table()


@pytest.fixture(scope="module")
def nominal(rectifier, table):
    return estimate(rectifier, table, "tt", 0, 10e3)


# Runs of the benches

def kit_folder(folder):
    """A run folder with the kit's ngspice setup."""
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    return folder


def ngspice(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0 and not ERROR_LINE.search(log), f"ngspice failed in {folder}"
    return log


def value(log, name):
    found = re.search(rf"^{re.escape(name)}\s*=\s*{NUMBER}\s*$", log, re.MULTILINE)
    assert found, f"no {name} in the log"
    return float(found.group(1))


def run_rect(work, rectifier, start, pin_dbm, rload):
    """Run the generated rect bench at tt on the schematic, starting from the model's table."""
    folder = kit_folder(work / f"rect_{pin_dbm:+g}dbm_{rload:g}")
    text = rectifier.bench_text(body=str(BODY), cell=str(CELL), start=str(start))
    head, tail = text.rsplit("\n.end", 1)
    (folder / "rect.sp").write_text(f"{head}\n.param pin_dbm={pin_dbm:g} rload={rload:g}\n.end{tail}")
    log = ngspice(folder, "rect.sp")

    # A run off its power or unsettled compares nothing
    assert abs(value(log, "pabs_error_pct")) < 1
    assert value(log, "settle_error_pct") <= 0.2
    first = re.search(rf"^s_run 1 vp = {NUMBER}", log, re.MULTILINE)
    search = re.search(rf"^s_search runs = {NUMBER} vp = {NUMBER}", log, re.MULTILINE)
    assert first and search
    return {
        "first_vp_v": float(first.group(1)),
        "vp_v": float(search.group(2)),
        "vout_v": value(log, "vout_v"),
        "pce_pct": value(log, "pce_pct"),
        "ripple_mv": value(log, "ripple_mv"),
        "pabs_w": 1e-6 * value(log, "pabs_uw"),
        "d1_vds_peak_v": value(log, "d1.vds_peak_v"),
    }


def run_limiter(work):
    """Run benches/limiter_dc.sp at tt on the schematic."""
    folder = kit_folder(work / "limiter_dc")
    text = LIMITER_DECK.read_text()
    assert ".include ../cells/dickson2.spice" in text
    (folder / "limiter_dc.sp").write_text(text.replace(".include ../cells/dickson2.spice", f".include {CELL}"))
    log = ngspice(folder, "limiter_dc.sp")
    return {volts: 1e-3 * value(log, f"load_ma_{name}") for volts, name in ((1.225, "1v225"), (1.35, "1v35"),
                                                                          (1.5, "1v5"))}


@pytest.fixture(scope="module")
def bench(tmp_path_factory, rectifier, table):
    work = tmp_path_factory.mktemp("model_bench")
    start = write_start(work / "start.sp", rectifier, table, "tt")
    print(f"running the rect bench at tt in {work}", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal, stress = pool.map(lambda condition: run_rect(work, rectifier, start, *condition),
                                   [(0, 10e3), (3, 100e3)])
    return {"nominal": nominal, "stress": stress, "limiter": run_limiter(work)}


def agree(name, model, simulated, band=BAND):
    error = model / simulated - 1
    print(f"{name}: model {model:.4g}, ngspice {simulated:.4g}, {100 * error:+.1f} %")
    assert abs(error) <= band


# Agreement at tt, 0 dBm into 10 kOhm

def test_vout_against_bench(nominal, bench):
    agree("Vout (V)", nominal.vout_v, bench["nominal"]["vout_v"])


def test_pce_against_bench(nominal, bench):
    agree("PCE (%)", nominal.pce_pct, bench["nominal"]["pce_pct"])


def test_input_resistance_against_bench(nominal, bench):
    run = bench["nominal"]
    agree("Rin (Ohm)", nominal.rin_ohm, run["vp_v"] ** 2 / (2 * run["pabs_w"]))


def test_amplitude_against_bench(nominal, bench):
    agree("RFIN amplitude (V)", nominal.vp_v, bench["nominal"]["vp_v"])


def test_ripple_against_bench(nominal, bench):
    agree("ripple (mV)", nominal.ripple_mv, bench["nominal"]["ripple_mv"], RIPPLE_BAND)


# Agreement at tt, +3 dBm into 100 kOhm

def test_d1_reverse_peak_against_bench(rectifier, table, bench):
    stress = estimate(rectifier, table, "tt", 3, 100e3)
    assert stress.most_stressed[0] == "D1"
    agree("D1 peak reverse voltage (V)", stress.d1_reverse_peak_v, bench["stress"]["d1_vds_peak_v"])


# Limiter and divider at tt, DC

@pytest.mark.parametrize("volts", [1.225, 1.35, 1.5])
def test_limiter_current_against_bench(rectifier, table, bench, volts):
    agree(f"limiter and divider at {volts} V (A)", sum(limiter_current(rectifier, table, "tt", volts)),
          bench["limiter"][volts])


# Start table

def test_bench_starts_from_model(nominal, bench):
    # The bench's first run takes the stored amplitude, rounded to six digits
    assert bench["nominal"]["first_vp_v"] == pytest.approx(nominal.vp_v, rel=1e-5)


def test_start_table_names(rectifier):
    text = start_text(rectifier, [[1.0, 1.4, 0.4, 0.8, 1.1, 0.84]] * len(CONDITIONS))
    for name in ("vp_start", "vout_start", "n1_start", "n2_start", "n3_start", "lg_start"):
        assert re.search(rf"^\.param {name}=\{{start_0 \? ", text, re.MULTILINE), name
    assert "Generated by allstagesizer.model" in text


def test_start_table_of_three_stages(rectifier, table, tmp_path):
    three = dataclasses.replace(rectifier, stages=3, bodies=None).check()
    text = write_start(tmp_path / "start.sp", three, table).read_text()
    for name in ("vp", "vout", "n1", "n2", "n3", "n4", "n5", "lg"):
        assert re.search(rf"^\.param {name}_start=\{{start_0 \? ", text, re.MULTILINE), name
    assert "n6_start" not in text


def test_start_table_of_an_unknown_form_is_refused(rectifier, table, tmp_path):
    at_n1 = dataclasses.replace(rectifier, limiter=dataclasses.replace(rectifier.limiter, form="shunt_n1"))
    with pytest.raises(ModelError, match="limiter at n1"):
        write_start(tmp_path / "start.sp", at_n1, table)
    assert not (tmp_path / "start.sp").exists()


# Limits of the inputs

def test_lowest_power_is_taken(rectifier, table):
    result = estimate(rectifier, table, "tt", -40.0, 10e3)
    print(f"-40 dBm: {result.vp_v:.3f} V at RFIN, {1e3 * result.vout_v:.2f} mV out")
    assert 0 <= result.vout_v < 0.1


@pytest.mark.parametrize("pin_dbm, rload, words", [
    (-40.01, 10e3, "pin_dbm"),
    (20.01, 10e3, "pin_dbm"),
    (0, 0.0, "positive"),
    (0, -10e3, "positive"),
    (0, math.inf, "finite"),
    (math.nan, 10e3, "finite"),
    (True, 10e3, "finite"),
    (0, "10k", "finite"),
])
def test_bad_condition_fails(rectifier, table, pin_dbm, rload, words):
    with pytest.raises(ModelError, match=words):
        estimate(rectifier, table, "tt", pin_dbm, rload)


def test_unknown_corner_fails(rectifier, table):
    with pytest.raises(ModelError, match="unknown corner 'slow'"):
        estimate(rectifier, table, "slow", 0, 10e3)


def test_point_past_the_characterisation_fails(rectifier, table):
    # The limiter's drain was characterised to 2.5 V, and Vout reaches 2.7 V here
    with pytest.raises(ModelError, match="limiter drain voltage"):
        estimate(rectifier, table, "ss", 6, 100e3)


def resized(rectifier, part, **sizes):
    if part == "diode":
        return dataclasses.replace(rectifier, diode=dataclasses.replace(rectifier.diode, **sizes))
    limiter = rectifier.limiter
    return dataclasses.replace(rectifier, limiter=dataclasses.replace(
        limiter, device=dataclasses.replace(limiter.device, **sizes)))


@pytest.mark.parametrize("part, sizes, words", [
    ("diode", {"finger_width_um": 0.49}, "finger width 0.49 um"),
    ("diode", {"finger_width_um": 100.01}, "finger width 100.01 um"),
    ("diode", {"length_um": 0.505}, "length 0.505 um"),
    ("limiter", {"finger_width_um": 0.49}, "limiter device: finger width"),
    ("limiter", {"length_um": 0.505}, "limiter device: length"),
])
def test_size_past_the_characterisation_fails(rectifier, table, part, sizes, words):
    with pytest.raises(ModelError, match=words):
        estimate(resized(rectifier, part, **sizes), table, "tt", 0, 10e3)


def test_length_under_the_kit_minimum_fails(rectifier, table):
    # The shortest characterised length is the kit's own minimum, which the sizes refuse first
    with pytest.raises(ValueError, match="under 0.13 um"):
        estimate(resized(rectifier, "diode", length_um=0.125), table, "tt", 0, 10e3)


def test_size_at_the_characterisation_edge_is_taken(rectifier, table):
    edge = resized(rectifier, "diode", finger_width_um=100.0, length_um=0.5, fingers=1)
    result = estimate(edge, table, "tt", 0, 10e3)
    print(f"100 um / 0.5 um diodes: {result.vout_v:.3f} V, {result.pce_pct:.1f} %")
    assert result.vout_v > 0


def test_wrong_inputs_fail(rectifier, table):
    with pytest.raises(ModelError, match="Rectifier"):
        estimate(str(DESIGN), table, "tt", 0, 10e3)
    with pytest.raises(ModelError, match="DiodeTable"):
        estimate(rectifier, str(TABLE), "tt", 0, 10e3)


# Worst corner and most stressed device

@pytest.mark.parametrize("figure, low_is_worse", [("vout_v", True), ("pce_pct", True), ("ripple_mv", False),
                                                  ("vp_v", False)])
@pytest.mark.parametrize("order", ["ss first", "ff first"])
def test_worst_corner_in_both_orders(nominal, figure, low_is_worse, order):
    low = dataclasses.replace(nominal, corner="ss", **{figure: 1.0})
    high = dataclasses.replace(nominal, corner="ff", **{figure: 2.0})
    estimates = {"ss": low, "ff": high} if order == "ss first" else {"ff": high, "ss": low}
    assert worst(estimates, figure) == (("ss", 1.0) if low_is_worse else ("ff", 2.0))

    # Swap the values between the corners
    estimates = {"ss": dataclasses.replace(low, **{figure: 2.0}), "ff": dataclasses.replace(high, **{figure: 1.0})}
    assert worst(estimates, figure) == (("ff", 1.0) if low_is_worse else ("ss", 2.0))


@pytest.mark.parametrize("order", ["D1 first", "D3 first"])
def test_most_stressed_in_both_orders(nominal, order):
    peaks = [("D1", 1.2), ("D2", 1.1), ("D3", 1.4), ("D4", 1.0)]
    if order == "D3 first":
        peaks.reverse()
    estimates = {"tt": dataclasses.replace(nominal, reverse_peak_v=tuple(peaks)),
                 "ss": dataclasses.replace(nominal, corner="ss", reverse_peak_v=(("D1", 1.3), ("D2", 1.0)))}
    assert estimates["tt"].most_stressed == ("D3", 1.4)
    assert worst(estimates, "reverse_peak_v") == ("tt", 1.4)
    assert worst({"ss": estimates["ss"]}, "reverse_peak_v") == ("ss", 1.3)


def weaker_d1(table, decades):
    """The table with D1's forward current at the design's size cut by some decades."""
    devices = {corner: dict(entries) for corner, entries in table.devices.items()}
    for size, device in devices["tt"].items():
        devices["tt"][size] = dataclasses.replace(
            device, d1_forward_log10_a_per_um=tuple(value - decades for value in device.d1_forward_log10_a_per_um))
    return dataclasses.replace(table, devices=devices)


def test_most_stressed_device_follows_the_drops(rectifier, table, nominal):
    # D1 has the lowest drop, because its body is on its anode
    names = dict(nominal.reverse_peak_v)
    print(f"peaks: {nominal.reverse_peak_v}")
    assert nominal.most_stressed[0] == "D1"
    assert names["D1"] > max(names["D2"], names["D3"], names["D4"])

    # With a tenth of its forward current D1 drops more than the others and blocks less
    weak = estimate(rectifier, weaker_d1(table, 1), "tt", 0, 10e3)
    print(f"peaks with a weak D1: {weak.reverse_peak_v}")
    assert weak.most_stressed[0] != "D1"
    assert dict(weak.reverse_peak_v)["D1"] < names["D1"] - 0.1


def test_unknown_figure_fails(nominal):
    with pytest.raises(ModelError, match="unknown figure"):
        worst({"tt": nominal}, "area_um2")
    with pytest.raises(ModelError, match="no estimates"):
        worst({}, "vout_v")


# Sense of the model

def test_more_power_raises_output_and_amplitude(rectifier, table, nominal):
    higher = estimate(rectifier, table, "tt", 3, 10e3)
    assert higher.vout_v > nominal.vout_v
    assert higher.vp_v > nominal.vp_v
    assert higher.most_stressed[1] > nominal.most_stressed[1]
    assert higher.limiter_a > nominal.limiter_a
    assert nominal.pabs_w == pytest.approx(1e-3, rel=1e-4)
    assert higher.pabs_w == pytest.approx(1e-3 * 10 ** 0.3, rel=1e-4)


# Characterisation table

def test_committed_table(table):
    text = TABLE.read_text()
    assert "Generated by characterisation/characterise.py" in text.splitlines()[1]
    assert set(table.corners) == {"tt", "ff", "ss", "hot", "cold"}
    assert isinstance(table, DiodeTable)

    # Threshold and leakage follow the corners
    device = {corner: table.device(corner, 25.0, 0.13) for corner in table.corners}
    print({corner: round(item.vth_v, 4) for corner, item in device.items()})
    assert device["ff"].vth_v < device["tt"].vth_v < device["ss"].vth_v
    assert device["hot"].vth_v < device["tt"].vth_v < device["cold"].vth_v
    assert device["hot"].leakage_log10_a_per_um[4] > device["tt"].leakage_log10_a_per_um[4]


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError, match="no characterisation table"):
        load_table(tmp_path / "diode_table.toml")


def garble(text, case):
    if case == "truncated":
        return text[: len(text) // 2]
    if case == "not toml":
        return text.replace("fingers = 2", "fingers = = 2", 1)
    if case == "short curve":
        return re.sub(r"(forward_log10_a_per_um = \[[^,]+), [^,]+,", r"\1,", text, count=1)
    if case == "falling curve":
        return re.sub(r"(forward_log10_a_per_um = \[)(\S+), (\S+),", r"\1\3, \2,", text, count=1)
    if case == "missing size":
        start = text.index("[[corner.ss.device]]")
        return text[:start] + text[text.index("[[corner.ss.device]]", start + 1):]
    if case == "text for a number":
        return text.replace("vth_v = ", 'vth_v = "', 1).replace("\nslope_mv", '"\nslope_mv', 1)
    if case == "other model":
        return text.replace('model = "sg13_lv_nmos"', 'model = "nokit_nmos"', 1)
    raise ValueError(case)


@pytest.mark.parametrize("case, words", [
    ("truncated", "table"),
    ("not toml", "not a readable table"),
    ("short curve", "51 values for 52 points"),
    ("falling curve", "must rise"),
    ("missing size", "no device at"),
    ("text for a number", "vth_v must be a number"),
    ("other model", "sg13_lv_nmos"),
])
def test_garbled_table_fails(tmp_path, case, words):
    path = tmp_path / "diode_table.toml"
    path.write_text(garble(TABLE.read_text(), case))
    with pytest.raises(ModelError, match=words) as caught:
        load_table(path)
    print(f"{case}: {caught.value}")
    assert str(path) in str(caught.value)


def test_parse_matches_load(table):
    again = parse_table(TABLE.read_text(), "again")
    assert again.devices == table.devices
