# Analytic model and its agreement with ngspice

import dataclasses
import math
import re
from pathlib import Path

import pytest

from allstagesizer import load, model
from allstagesizer.spice import run_decks, with_params
from allstagesizer.model import (CONDITIONS, CURVE_GRIDS, TABLE, DiodeTable, ModelError, estimate, limiter_current,
                                 load_table, parse_table, start_text, worst, write_start)

ROOT = Path(__file__).resolve().parents[1]
# The first sizes of dickson2: the model covers only the shunt at VOUT with every body on VSS
DESIGN = ROOT / "tests" / "cases" / "dickson2_first.toml"
BODY = ROOT / "benches" / "rect.sp"
LIMITER_DECK = ROOT / "benches" / "limiter_dc.sp"

# Agreement that the model must keep with ngspice. Ripple has a looser band, because
# the model adds its two parts without their waveforms.
BAND = 0.10
RIPPLE_BAND = 0.25
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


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

def value(log, name):
    """The one value of a figure line, which must be a finite number."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", log, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    assert re.fullmatch(NUMBER, found[0]), f"{name} = {found[0]!r} is not a number"
    number = float(found[0])
    assert math.isfinite(number), f"{name} = {found[0]}"
    return number


def rect_deck(work, rectifier, cell, start, pin_dbm, rload):
    """The generated rect bench at tt on the schematic, starting from the model's table."""
    folder = work / f"rect_{pin_dbm:+g}dbm_{rload:g}"
    folder.mkdir(parents=True)
    text = rectifier.bench_text(body=str(BODY), cell=str(cell), start=str(start))
    deck = folder / "rect.sp"
    deck.write_text(with_params(text, {"pin_dbm": f"{pin_dbm:g}", "rload": f"{rload:g}"}))
    return deck


def rect_figures(log):
    # A run off its power or unsettled compares nothing
    assert abs(value(log, "pabs_error_pct")) < 1
    assert value(log, "settle_error_pct") <= 0.2
    first = re.search(rf"^s_run 1 vp = {NUMBER}\s", log, re.MULTILINE)
    search = re.search(rf"^s_search runs = {NUMBER} vp = {NUMBER}\s", log, re.MULTILINE)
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


def limiter_deck(work, cell):
    """benches/limiter_dc.sp at tt on the schematic."""
    folder = work / "limiter_dc"
    folder.mkdir(parents=True)
    text = LIMITER_DECK.read_text()
    assert ".include ../cells/dickson2.spice" in text
    deck = folder / "limiter_dc.sp"
    deck.write_text(text.replace(".include ../cells/dickson2.spice", f".include {cell}"))
    return deck


def limiter_figures(log):
    return {volts: 1e-3 * value(log, f"load_ma_{name}") for volts, name in ((1.225, "1v225"), (1.35, "1v35"),
                                                                          (1.5, "1v5"))}


@pytest.fixture(scope="module")
def bench(tmp_path_factory, rectifier, table):
    work = tmp_path_factory.mktemp("model_bench")
    start = write_start(work / "start.sp", rectifier, table, "tt")
    cell = rectifier.write_schematic(work / "dickson2.spice")
    print(f"running the rect bench at tt in {work}", flush=True)
    decks = [rect_deck(work, rectifier, cell, start, 0, 10e3), rect_deck(work, rectifier, cell, start, 3, 100e3),
             limiter_deck(work, cell)]
    nominal, stress, limiter = (run.check().log for run in run_decks(decks, workers=2, kit=True))
    return {"nominal": rect_figures(nominal), "stress": rect_figures(stress), "limiter": limiter_figures(limiter)}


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


# Clamp points of a shunt at n1

LONE_SHUNT = """* lone shunt of dickson2 at the clamp point
.lib cornerMOSlv.lib mos_tt
XML n1 lg 0 0 sg13_lv_nmos {size}
VN1 n1 0 dc 0.5
VLG lg 0 dc {gate}
.control
op
print -i(vn1)
.endc
.end
"""


def test_clamp_points_against_a_lone_shunt(tmp_path):
    # The shunt at n1 of the second landing has its gate on the divider tap, so at each clamp point of
    # limiter_dc.sp a lone device of its size, gate at the tap and drain at 0.5 V, carries that current
    committed = load(ROOT / "tests" / "cases" / "dickson2_n1.toml")
    assert committed.limiter.form == "shunt_n1"
    cell = committed.write_schematic(tmp_path / "cell" / "dickson2.spice")
    limiter = run_decks([limiter_deck(tmp_path, cell)], kit=True)[0].check().log
    decks = []
    for name in ("clamp_v_at_0ma1", "clamp_v_at_1ma"):
        gate = committed.limiter.ratio * value(limiter, name)
        folder = tmp_path / name
        folder.mkdir()
        deck = folder / "lone.sp"
        deck.write_text(LONE_SHUNT.format(size=committed.limiter.device.spice(), gate=f"{gate:.6f}"))
        decks.append(deck)
    for (name, target), run in zip((("clamp_v_at_0ma1", 0.1e-3), ("clamp_v_at_1ma", 1e-3)),
                                   run_decks(decks, workers=2, kit=True)):
        current = float(re.search(rf"^-i\(vn1\) = {NUMBER}", run.check().log, re.MULTILINE).group(1))
        print(f"{name} = {value(limiter, name):.4f} V: lone shunt {current * 1e3:.4f} mA against {target * 1e3:g} mA")
        assert current == pytest.approx(target, rel=0.02)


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

def resized(rectifier, part, **sizes):
    if part == "diode":
        return dataclasses.replace(rectifier, diode=dataclasses.replace(rectifier.diode, **sizes))
    limiter = rectifier.limiter
    return dataclasses.replace(rectifier, limiter=dataclasses.replace(
        limiter, device=dataclasses.replace(limiter.device, **sizes)))


def test_lowest_power_is_taken(rectifier, table):
    result = estimate(rectifier, table, "tt", -40.0, 10e3)
    print(f"-40 dBm: {result.vp_v:.3f} V at RFIN, {1e3 * result.vout_v:.2f} mV out")
    assert 0 <= result.vout_v < 0.1


@pytest.mark.parametrize("pin_dbm, taken", [(20.0, True), (20.01, False)])
def test_highest_power_at_its_edge(rectifier, table, pin_dbm, taken):
    # Diodes of 100 um fingers keep +20 dBm into 50 Ohm within the characterisation
    wide = resized(rectifier, "diode", finger_width_um=100.0)
    if not taken:
        with pytest.raises(ModelError, match="pin_dbm 20.01 lies outside"):
            estimate(wide, table, "tt", pin_dbm, 50.0)
        return
    result = estimate(wide, table, "tt", pin_dbm, 50.0)
    print(f"{pin_dbm:+g} dBm: {result.vp_v:.3f} V at RFIN, {result.vout_v:.3f} V out")
    assert result.pabs_w == pytest.approx(0.1, rel=1e-4)


@pytest.mark.parametrize("rload", [1e-9, 1e-3])
def test_small_load_is_taken(rectifier, table, rload):
    # Near a short the chain delivers its short-circuit current at the amplitude of a shorted output
    short = estimate(rectifier, table, "tt", 0, 0.1)
    result = estimate(rectifier, table, "tt", 0, rload)
    print(f"{rload:g} Ohm: {result.vp_v:.6f} V at RFIN, {1e3 * result.vout_v / rload:.5f} mA out, "
          f"against {short.vp_v:.6f} V and {1e3 * short.vout_v / 0.1:.5f} mA at 0.1 Ohm")
    assert result.vp_v == pytest.approx(short.vp_v, rel=1e-4)
    assert result.vout_v / rload == pytest.approx(short.vout_v / 0.1, rel=1e-3)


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


@pytest.mark.parametrize("finger_width_um, length_um, taken", [
    (0.5, 0.2, True), (0.4999, 0.2, False), (100.0, 0.2, True), (100.0001, 0.2, False),
    (25.0, 0.13, True), (25.0, 0.1299, False), (25.0, 0.5, True), (25.0, 0.5001, False)])
def test_size_at_each_edge_of_the_table(table, finger_width_um, length_um, taken):
    if taken:
        assert table.device("tt", finger_width_um, length_um).vth_v > 0
    else:
        with pytest.raises(ModelError, match="lies outside the characterised"):
            table.device("tt", finger_width_um, length_um)


@pytest.mark.parametrize("part, sizes, words", [
    ("diode", {"finger_width_um": 0.49}, "finger width 0.49 um"),
    ("diode", {"finger_width_um": 100.01}, "finger width 100.01 um"),
    ("diode", {"length_um": 0.505}, "length 0.505 um"),
    ("limiter", {"finger_width_um": 0.49}, "limiter device: finger width"),
    ("limiter", {"finger_width_um": 100.01}, "limiter device: finger width 100.01 um"),
    ("limiter", {"length_um": 0.505}, "limiter device: length"),
])
def test_size_past_the_characterisation_fails(rectifier, table, part, sizes, words):
    with pytest.raises(ModelError, match=words):
        estimate(resized(rectifier, part, **sizes), table, "tt", 0, 10e3)


def test_length_under_the_kit_minimum_fails(rectifier, table):
    # The shortest characterised length is the kit's own minimum, which the sizes refuse first
    with pytest.raises(ValueError, match="under 0.13 um"):
        estimate(resized(rectifier, "diode", length_um=0.125), table, "tt", 0, 10e3)


@pytest.mark.parametrize("part, sizes", [
    ("diode", {"finger_width_um": 100.0, "length_um": 0.5, "fingers": 1}),
    ("diode", {"finger_width_um": 0.5}),
    ("limiter", {"finger_width_um": 0.5}),
    ("limiter", {"finger_width_um": 100.0, "length_um": 0.5}),
])
def test_size_at_the_characterisation_edge_is_taken(rectifier, table, part, sizes):
    result = estimate(resized(rectifier, part, **sizes), table, "tt", 0, 10e3)
    print(f"{part} {sizes}: {result.vout_v:.3f} V, {result.pce_pct:.1f} %")
    assert result.vout_v > 0


def test_wrong_inputs_fail(rectifier, table):
    with pytest.raises(ModelError, match="Rectifier"):
        estimate(str(DESIGN), table, "tt", 0, 10e3)
    with pytest.raises(ModelError, match="DiodeTable"):
        estimate(rectifier, str(TABLE), "tt", 0, 10e3)


# Limits of the characterisation after the solve

def test_point_past_the_characterisation_fails(rectifier, table):
    # The limiter's drain was characterised to 2.5 V, and Vout reaches 2.7 V here
    with pytest.raises(ModelError, match="limiter drain voltage"):
        estimate(rectifier, table, "ss", 6, 100e3)


def interpolated(volts, points, values):
    index = max(number for number, point in enumerate(points) if point < volts)
    share = (volts - points[index]) / (points[index + 1] - points[index])
    return values[index] + share * (values[index + 1] - values[index])


def ending_at(table, grid, volts):
    """The table with a grid that ends at volts.

    The curves on the forward grid take only its first two points, so they stay whole. Curves on
    the other grids are cut at volts, where they end on their own interpolated value.
    """
    points = table.grids[grid]
    kept = tuple(point for point in points if point < volts)
    grids = dict(table.grids, **{grid: kept + (volts,)})
    if grid == "forward_volts":
        return dataclasses.replace(table, grids=grids)
    curves = [name for name, on in CURVE_GRIDS.items() if on == grid]
    devices = {corner: {size: dataclasses.replace(device, **{
        name: getattr(device, name)[:len(kept)] + (interpolated(volts, points, getattr(device, name)),)
        for name in curves}) for size, device in entries.items()} for corner, entries in table.devices.items()}
    return dataclasses.replace(table, grids=grids, devices=devices)


def forward_figure(rectifier, table, result):
    """The largest forward voltage of a diode at an estimate's amplitude, which no figure reports."""
    block = model._Block(rectifier, table, result.corner)
    _, amplitude, _, _, offsets, shifts, _ = block.power(result.vp_v, result.rload_ohm)
    return max(amplitude + offset - shift for offset, shift in zip(offsets, shifts))


def stacked(rectifier, count):
    return dataclasses.replace(rectifier, limiter=dataclasses.replace(
        rectifier.limiter, form="stack", upper=None, lower=None, count=count)).check()


def numbers(result):
    """Every number of an estimate, tuples unpacked."""
    found = []
    for field in dataclasses.fields(result):
        item = getattr(result, field.name)
        if isinstance(item, float):
            found.append(item)
        elif isinstance(item, tuple):
            found += [volts for _, volts in item]
    return found


def source_figure(rectifier, table, result):
    return max(result.vout_v, *(volts for _, volts in result.nodes_v))


def reverse_figure(rectifier, table, result):
    return result.most_stressed[1]


def vout_figure(rectifier, table, result):
    return result.vout_v


def stack_figure(rectifier, table, result):
    return result.vout_v / rectifier.limiter.count


# The checks at tt, 0 dBm, 10 kOhm: the grid that each reads, the figure it judges, and a stack's count
CHECKS = {
    "forward diode voltage": ("forward_volts", forward_figure, 0),
    "reverse diode voltage": ("reverse_volts", reverse_figure, 0),
    "diode source level": ("source_volts", source_figure, 0),
    "limiter drain voltage": ("drain_volts", vout_figure, 0),
    "limiter stack voltage": ("forward_volts", stack_figure, 2),
}

# The grid ends a part in 5000 past or short of the figure, and a cut grid moves the estimate
# by less than a quarter of that
EDGE = 2e-4


@pytest.mark.parametrize("taken", [True, False], ids=["just inside", "just past"])
@pytest.mark.parametrize("check", CHECKS)
def test_characterisation_check_at_its_edge(rectifier, table, check, taken):
    grid, figure_of, count = CHECKS[check]
    design = stacked(rectifier, count) if count else rectifier
    reference = estimate(design, table, "tt", 0, 10e3)
    figure = figure_of(design, table, reference)
    edge = ending_at(table, grid, figure * (1 + EDGE if taken else 1 - EDGE))
    print(f"{check}: {figure:.6f} V, {grid} ends at {edge.grids[grid][-1]:.6f} V")
    if not taken:
        with pytest.raises(ModelError, match=check):
            estimate(design, edge, "tt", 0, 10e3)
        return

    # The forward grid reaches no curve, so its copy changes nothing else
    result = estimate(design, edge, "tt", 0, 10e3)
    if grid == "forward_volts":
        assert result == reference
    assert numbers(result) == pytest.approx(numbers(reference), rel=EDGE / 4)


@pytest.mark.parametrize("taken", [True, False], ids=["just inside", "just past"])
@pytest.mark.parametrize("end", ["top", "bottom"])
def test_amplitude_range_at_its_edge(rectifier, table, nominal, monkeypatch, end, taken):
    # Place the end of the search's range a part in 5000 beyond or short of the amplitude that 0 dBm needs
    low, high = model.AMPLITUDE_RANGE_V
    share = 1 + EDGE if taken == (end == "top") else 1 - EDGE
    bounds = (low, nominal.vp_v * share) if end == "top" else (nominal.vp_v * share, high)
    monkeypatch.setattr(model, "AMPLITUDE_RANGE_V", bounds)
    print(f"{nominal.vp_v:.6f} V against {bounds[0]:.6f} to {bounds[1]:.6f} V")
    if not taken:
        with pytest.raises(ModelError, match="needs an RFIN amplitude outside"):
            estimate(rectifier, table, "tt", 0, 10e3)
        return
    assert estimate(rectifier, table, "tt", 0, 10e3).vp_v == pytest.approx(nominal.vp_v, rel=1e-6)


# Worst corner and most stressed device

def with_figure(result, corner, figure, value):
    """An estimate at another corner whose figure has a given value."""
    if figure == "reverse_peak_v":
        return dataclasses.replace(result, corner=corner, reverse_peak_v=(("D1", value / 2), ("D2", value)))
    return dataclasses.replace(result, corner=corner, **{figure: value})


@pytest.mark.parametrize("figure, low_is_worse", [("vout_v", True), ("pce_pct", True), ("ripple_mv", False),
                                                  ("vp_v", False), ("reverse_peak_v", False)])
@pytest.mark.parametrize("order", ["ss first", "ff first"])
def test_worst_corner_in_both_orders(nominal, figure, low_is_worse, order):
    low = with_figure(nominal, "ss", figure, 1.0)
    high = with_figure(nominal, "ff", figure, 2.0)
    estimates = {"ss": low, "ff": high} if order == "ss first" else {"ff": high, "ss": low}
    assert worst(estimates, figure) == (("ss", 1.0) if low_is_worse else ("ff", 2.0))

    # Swap the values between the corners
    estimates = {"ss": with_figure(nominal, "ss", figure, 2.0), "ff": with_figure(nominal, "ff", figure, 1.0)}
    if order == "ff first":
        estimates = dict(reversed(estimates.items()))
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


@pytest.mark.parametrize("place", range(4))
def test_most_stressed_at_every_place(nominal, place):
    peaks = [[f"D{index}", volts] for index, volts in enumerate([1.0, 1.1, 1.2, 1.05], start=1)]
    peaks[place][1] = 1.5
    result = dataclasses.replace(nominal, reverse_peak_v=tuple(tuple(peak) for peak in peaks))
    assert result.most_stressed == (f"D{place + 1}", 1.5)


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
    if case == "empty":
        return ""
    if case in ("missing grid", "missing curve", "missing number", "missing frequency", "missing temperature"):
        key = {"missing grid": "source_volts", "missing curve": "leakage_log10_a_per_um",
               "missing number": "series_ohm_um", "missing frequency": "frequency_hz",
               "missing temperature": "temperature_c"}[case]
        return re.sub(rf"^{key} = .*\n", "", text, count=1, flags=re.MULTILINE)
    if case == "empty grid":
        return re.sub(r"^drain_volts = .*$", "drain_volts = []", text, count=1, flags=re.MULTILINE)
    if case == "nan in a curve":
        return re.sub(r"(leakage_log10_a_per_um = \[)[^,]+,", r"\1nan,", text, count=1)
    if case == "true for a number":
        return re.sub(r"^vth_v = .*$", "vth_v = true", text, count=1, flags=re.MULTILINE)
    if case == "falling grid":
        return text.replace("reverse_volts = [0.10, 0.25,", "reverse_volts = [0.25, 0.10,", 1)
    if case == "uneven forward grid":
        return text.replace("forward_volts = [0.025, 0.050,", "forward_volts = [0.025, 0.051,", 1)
    if case == "no corners":
        return text[: text.index("[corner.tt]")]
    if case == "corner without devices":
        return text + "\n[corner.extra]\nlibrary = \"mos_tt\"\ntemperature_c = 27\n"
    raise ValueError(case)


@pytest.mark.parametrize("case, words", [
    ("truncated", "table"),
    ("not toml", "not a readable table"),
    ("short curve", "51 values for 52 points"),
    ("falling curve", "must rise"),
    ("missing size", "no device at"),
    ("text for a number", "vth_v must be a number"),
    ("other model", "sg13_lv_nmos"),
    ("empty", "model must be"),
    ("missing grid", "source_volts must be a list of numbers"),
    ("missing curve", "leakage_log10_a_per_um must be a list of numbers"),
    ("missing number", "series_ohm_um must be a number, not None"),
    ("missing frequency", "frequency_hz must be a number, not None"),
    ("missing temperature", "temperature_c must be a number, not None"),
    ("empty grid", "drain_volts must be a list of numbers"),
    ("nan in a curve", "leakage_log10_a_per_um must be a list of numbers"),
    ("true for a number", "vth_v must be a number, not True"),
    ("falling grid", "reverse_volts must rise"),
    ("uneven forward grid", "evenly spaced"),
    ("no corners", r"no \[corner\] tables"),
    ("corner without devices", r"corner extra: no \[\[device\]\] entries"),
])
def test_garbled_table_fails(tmp_path, case, words):
    path = tmp_path / "diode_table.toml"
    text = garble(TABLE.read_text(), case)
    assert text != TABLE.read_text(), f"{case} left the table as it was"
    path.write_text(text)
    with pytest.raises(ModelError, match=words) as caught:
        load_table(path)
    print(f"{case}: {caught.value}")
    assert str(path) in str(caught.value)


def test_parse_matches_load(table):
    again = parse_table(TABLE.read_text(), "again")
    assert again.devices == table.devices


# Figures read from the logs

CLEAN_LOG = """s_run 1 vp = 1.01 periods = 159 pabs = 0.001 vout = 1.4 settle = 0.01
s_search runs = 2 vp = 1.0107 extended = 0
pce_pct = 17.9
vout_v = 1.407
ripple_mv = 9.46
pabs_uw = 1000.2
pabs_error_pct = 0.02
settle_error_pct = 0.001
d1.vds_peak_v = 1.38
"""


@pytest.mark.parametrize("line, words", [
    ("pce_pct = 17.9", None),
    ("", "printed 0 times"),
    ("pce_pct = 17.9\npce_pct = 18.0", "printed 2 times"),
    ("pce_pct = nan", "not a number"),
    ("pce_pct = 1.2.3", "not a number"),
    ("pce_pct = inf", "not a number"),
    ("pce_pct = ", "not a number"),
    ("pce_pct = 1e999", "pce_pct = 1e999"),
])
def test_figure_of_a_log(line, words):
    log = f"s_search runs = 2 vp = 1 extended = 0\n{line}\n"
    if words is None:
        assert value(log, "pce_pct") == 17.9
        return
    with pytest.raises(AssertionError, match=words):
        value(log, "pce_pct")


@pytest.mark.parametrize("old, new", [
    (None, None),
    ("vout_v = 1.407\n", ""),
    ("d1.vds_peak_v = 1.38\n", "d1.vds_peak_v = 1.38\nd1.vds_peak_v = 1.9\n"),
    ("ripple_mv = 9.46", "ripple_mv = nan"),
    ("s_run 1 vp = 1.01 ", "s_run 1 vp = 1.0.1 "),
    ("s_search runs = 2 vp = 1.0107 ", "s_search runs = 2 vp = 1.01.07 "),
])
def test_bench_figures_of_a_log(old, new):
    if old is None:
        figures = rect_figures(CLEAN_LOG)
        assert figures["first_vp_v"] == 1.01 and figures["vp_v"] == 1.0107 and figures["d1_vds_peak_v"] == 1.38
        return
    assert CLEAN_LOG.count(old) == 1
    with pytest.raises(AssertionError):
        rect_figures(CLEAN_LOG.replace(old, new))
