# Design file and schematic writer

import copy
import re
import tomllib
from pathlib import Path

import pytest

from allstagesizer import SizeError, load
from allstagesizer.cli import main
from allstagesizer.rectifier import from_table

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dickson2.toml"


@pytest.fixture
def table():
    return tomllib.loads(DESIGN.read_text())


def changed(table, path, value):
    edited = copy.deepcopy(table)
    place = edited
    for key in path[:-1]:
        place = place[key]
    if value is None:
        del place[path[-1]]
    else:
        place[path[-1]] = value
    return edited


def test_design_loads():
    rectifier = load(DESIGN)
    assert rectifier.name == "dickson2"
    assert rectifier.chain == ["VSS", "n1", "n2", "n3", "VOUT"]
    assert rectifier.inner_nodes == ["n1", "n2", "n3", "lg"]


@pytest.mark.parametrize("path, value, words", [
    (("diode", "finger_width_um"), 0, "positive"),
    (("diode", "finger_width_um"), -1.0, "positive"),
    (("diode", "finger_width_um"), 0.29, "under 0.3"),
    (("diode", "finger_width_um"), 0.305, "10 nm grid"),
    (("diode", "length_um"), 0.125, "under 0.13"),
    (("diode", "length_um"), 0, "positive"),
    (("diode", "fingers"), 0, "fingers"),
    (("diode", "fingers"), 2.5, "fingers"),
    (("stage_capacitor", "width_um"), 0, "positive"),
    (("stage_capacitor", "width_um"), 1.13, "1.14"),
    (("output_capacitor", "width_um"), 100.0, "8 pF"),
    (("limiter", "upper", "length_um"), -3.0, "positive"),
    (("limiter", "lower", "width_um"), 0.495, "0.5"),
    (("limiter", "form"), "zener", "form"),
    (("kit",), "nokit", "unknown kit"),
    (("stages",), 0, "stages"),
    (("diode", "colour"), "red", "unknown key"),
    (("diode", "length_um"), None, "missing"),
    (("storage_capacitor",), None, "missing"),
])
def test_bad_size_is_refused(table, path, value, words):
    with pytest.raises(SizeError, match=words):
        from_table(changed(table, path, value))


def test_sizes_just_inside_the_limits_pass(table):
    edited = changed(table, ("diode", "finger_width_um"), 0.3)
    edited = changed(edited, ("diode", "length_um"), 0.13)
    edited = changed(edited, ("stage_capacitor", "width_um"), 1.14)
    rectifier = from_table(edited)
    fingers = table["diode"]["fingers"]
    assert rectifier.diode.spice() == f"w={0.3 * fingers:g}u l=0.13u ng={fingers}"


def test_bad_input_writes_no_file(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text(re.sub(r"finger_width_um = [0-9.]+", "finger_width_um = 0.25", DESIGN.read_text(), count=1))
    assert main(["build", str(broken), "--cells", str(tmp_path / "cells")]) == 2
    assert not (tmp_path / "cells").exists()


def test_garbled_design_is_refused(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("name = \n[diode")
    with pytest.raises(SizeError):
        load(garbled)
    with pytest.raises(SizeError, match="no such design file"):
        load(tmp_path / "absent.toml")


def test_schematic_matches_committed_netlist(tmp_path):
    assert main(["build", str(DESIGN), "--cells", str(tmp_path)]) == 0
    assert (tmp_path / "dickson2.spice").read_text() == (ROOT / "cells" / "dickson2.spice").read_text()


def test_schematic_has_every_device_once(tmp_path):
    rectifier = load(DESIGN)
    text = Path(rectifier.write_schematic(tmp_path / "x.spice")).read_text()
    lines = [line for line in text.splitlines() if line.startswith("X")]

    # Four diodes, three stage and storage capacitors, the output units, two resistors and the shunt
    assert len(lines) == len(rectifier.elements()) == 10 + rectifier.output_capacitor.units
    assert "XD1 VSS VSS n1 VSS sg13_lv_nmos" in text
    assert "XD4 n3 n3 VOUT VSS sg13_lv_nmos" in text
    assert "XC1 n1 RFIN cap_cmim" in text
    assert " m=" not in text
    assert text.splitlines()[3] == ".subckt dickson2 RFIN VOUT VSS"


def test_capacitor_units_are_repeated_instances(table):
    rectifier = from_table(changed(table, ("output_capacitor", "units"), 3))
    names = [element.name for element in rectifier.elements() if element.role == "output"]
    assert names == ["COUT_1", "COUT_2", "COUT_3"]


def test_stack_limiter_nodes(table):
    edited = changed(table, ("limiter", "form"), "stack")
    edited = changed(edited, ("limiter", "upper"), None)
    edited = changed(edited, ("limiter", "lower"), None)
    edited["limiter"]["count"] = 3
    rectifier = from_table(edited)
    limiter = [element for element in rectifier.elements() if element.role == "limiter"]
    assert [element.nets for element in limiter] == [
        ("VOUT", "VOUT", "ls1", "VSS"), ("ls1", "ls1", "ls2", "VSS"), ("ls2", "ls2", "VSS", "VSS")]


def test_capacitance_estimate_against_hand_figure():
    # 36 um square: 1296 um2 at 1.5 fF/um2 plus 144 um of edge at 0.04 fF/um
    assert load(DESIGN).stage_capacitor.farad == pytest.approx(1.94976e-12, rel=1e-6)


def test_divider_ratio_against_hand_figure():
    # 260 ohm/sq over 0.5 um, three segments of 50 um and two bends of 0.727 um, heads of 70 ohm each
    upper = load(DESIGN).limiter.upper
    assert upper.ohm == pytest.approx(260 * (150 + 2 * (2 / 1.85 * 0.506 + 0.18)) / 0.5 + 140, rel=1e-6)
