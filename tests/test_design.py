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
    (("diode", "bodies"), ["VSS", "anode", "anode"], "4 entries"),
    (("diode", "bodies"), ["VSS", "anode", "anode", "anode", "anode"], "4 entries"),
    (("diode", "bodies"), ["VSS", "floating", "VSS", "VSS"], "body of D2"),
    (("diode", "bodies"), "anode", "must be a list"),
    (("limiter", "count"), 2, "count \\(not a key of the shunt_vout form\\)"),
    (("limiter", "colour"), "red", "colour \\(unknown\\)"),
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
    assert rectifier.diode.spice() == f"w={0.3 * fingers:g}u l=0.13u ng={fingers} rfmode=1"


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


def test_build_matches_committed_views(tmp_path):
    assert main(["build", str(DESIGN), "--cells", str(tmp_path), "--benches", str(tmp_path)]) == 0
    assert (tmp_path / "dickson2.spice").read_text() == (ROOT / "cells" / "dickson2.spice").read_text()
    assert (tmp_path / "dickson2" / "rect.sp").read_text() == (ROOT / "benches" / "dickson2" / "rect.sp").read_text()


def test_build_keeps_a_start_table(tmp_path):
    folder = tmp_path / "dickson2"
    folder.mkdir()
    (folder / "start.sp").write_text("* measured\n")
    assert main(["build", str(DESIGN), "--cells", str(tmp_path), "--benches", str(tmp_path)]) == 0
    assert (folder / "start.sp").read_text() == "* measured\n"


def test_build_writes_a_rough_start_table(tmp_path):
    assert main(["build", str(DESIGN), "--cells", str(tmp_path), "--benches", str(tmp_path)]) == 0
    text = (tmp_path / "dickson2" / "start.sp").read_text()
    for name in load(DESIGN).start_names():
        assert re.search(rf"^\.param {name}_start=\{{start_0 \? ", text, re.MULTILINE), name
    assert "Rough start" in text


def test_schematic_has_every_device_once(tmp_path):
    rectifier = load(DESIGN)
    text = Path(rectifier.write_schematic(tmp_path / "x.spice")).read_text()
    lines = [line for line in text.splitlines() if line.startswith("X")]

    # Four diodes, three stage and storage capacitors, the output units, two resistors and the shunt
    assert len(lines) == len(rectifier.elements()) == 10 + rectifier.output_capacitor.units
    assert "XD1 VSS VSS n1 VSS sg13_lv_nmos" in text
    assert "XD4 n3 n3 VOUT VSS sg13_lv_nmos" in text

    # Every MOS runs the kit's RF model
    mos = [line for line in lines if "sg13_lv_nmos" in line]
    assert len(mos) == 5 and all(line.endswith(" rfmode=1") for line in mos)
    assert "XC1 n1 RFIN cap_cmim" in text
    assert " m=" not in text
    assert text.splitlines()[3] == ".subckt dickson2 RFIN VOUT VSS"


def test_capacitor_units_are_repeated_instances(table):
    rectifier = from_table(changed(table, ("output_capacitor", "units"), 3))
    names = [element.name for element in rectifier.elements() if element.role == "output"]
    assert names == ["COUT_1", "COUT_2", "COUT_3"]


def stack_table(table, count=3):
    edited = changed(table, ("limiter", "form"), "stack")
    edited = changed(edited, ("limiter", "upper"), None)
    edited = changed(edited, ("limiter", "lower"), None)
    edited["limiter"]["count"] = count
    return edited


def test_stack_limiter_nodes(table):
    rectifier = from_table(stack_table(table))
    limiter = [element for element in rectifier.elements() if element.role == "limiter"]
    assert [element.nets for element in limiter] == [
        ("VOUT", "VOUT", "ls1", "VSS"), ("ls1", "ls1", "ls2", "VSS"), ("ls2", "ls2", "VSS", "VSS")]
    assert rectifier.inner_nodes == ["n1", "n2", "n3", "ls1", "ls2"]


@pytest.mark.parametrize("key", ["upper", "lower"])
def test_stack_refuses_divider_keys(table, key):
    edited = stack_table(table)
    edited["limiter"][key] = table["limiter"][key]
    with pytest.raises(SizeError, match=f"{key} \\(not a key of the stack form\\)"):
        from_table(edited)


def test_shunt_at_n1(table):
    rectifier = from_table(changed(table, ("limiter", "form"), "shunt_n1"))
    limiter = {element.name: element.nets for element in rectifier.elements() if element.role == "limiter"}
    assert limiter == {"RU": ("VOUT", "lg", "VSS"), "RL": ("lg", "VSS", "VSS"), "ML1": ("n1", "lg", "VSS", "VSS")}
    assert rectifier.inner_nodes == ["n1", "n2", "n3", "lg"]
    text = rectifier.schematic_text()
    assert "XML1 n1 lg VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 rfmode=1" in text
    assert "shunt_n1 limiter" in text.splitlines()[0]


@pytest.mark.parametrize("stages", [1, 2, 3])
def test_chain_of_any_stage_count(table, stages):
    edited = changed(table, ("stages",), stages)
    edited = changed(edited, ("diode", "bodies"), ["VSS"] * (2 * stages))
    rectifier = from_table(edited)
    print(f"{stages} stages: {rectifier.chain}")
    assert rectifier.chain == ["VSS", *(f"n{index}" for index in range(1, 2 * stages)), "VOUT"]
    names = [element.name for element in rectifier.elements()]
    assert [name for name in names if name.startswith("D")] == [f"D{index}" for index in range(1, 2 * stages + 1)]
    assert len([name for name in names if name.startswith("C") and not name.startswith("COUT")]) == 2 * stages - 1
    assert len(rectifier.mosfets()) == 2 * stages + 1

    # Diodes, stage and storage capacitors, output units and the limiter's three devices
    lines = [line for line in rectifier.schematic_text().splitlines() if line.startswith("X")]
    assert len(lines) == 2 * stages + 2 * stages - 1 + table["output_capacitor"]["units"] + 3


def test_bodies_default_to_the_substrate(table):
    assert from_table(changed(table, ("diode", "bodies"), None)).bodies == ("VSS",) * 4


def test_isolated_wells(table):
    rectifier = from_table(changed(table, ("diode", "bodies"), ["VSS", "anode", "anode", "anode"]))
    assert rectifier.isolated == ["D2", "D3", "D4"]
    diodes = {element.name: element.nets for element in rectifier.elements() if element.role == "diode"}
    assert diodes["D1"] == ("VSS", "VSS", "n1", "VSS")
    assert diodes["D2"] == ("n1", "n1", "n2", "n1")
    assert diodes["D4"] == ("n3", "n3", "VOUT", "n3")

    # Each well is isosub on the anode, NWell on the cathode, substrate on VSS
    wells = {element.name: element for element in rectifier.elements() if element.role == "well"}
    assert {name: well.nets for name, well in wells.items()} == {
        "ISO2": ("n1", "n2", "VSS"), "ISO3": ("n2", "n3", "VSS"), "ISO4": ("n3", "VOUT", "VSS")}
    assert all(well.kind == "isolbox" for well in wells.values())

    # The netlist names the isolated diodes and says why the n-well sits on the cathode
    text = rectifier.schematic_text()
    assert "* D2, D3, D4 lie in isolated p-wells on their anodes, and each isolating n-well sits on its diode's cathode" in text
    size = wells["ISO2"].device
    assert f"XISO2 n1 n2 VSS isolbox w={size.width_um:g}u l={size.length_um:g}u" in text


def test_isolated_well_holds_the_block(table):
    # 4 fingers of 25 um at 0.13 um: Activ 4 * 0.13 + 2 * 0.34 + 3 * 0.38 = 2.34 um across the fingers
    well = from_table(changed(table, ("diode", "bodies"), ["VSS", "anode", "VSS", "VSS"])).elements()
    well = next(element.device for element in well if element.role == "well")
    diode = load(DESIGN).diode
    assert diode.activ_length_um == pytest.approx(2.34, abs=1e-9)
    assert well.length_um >= 2.34 + 2 * 1.05
    assert well.width_um >= 25.0 + 2 * 1.05


def test_capacitance_estimate_against_hand_figure():
    # 36 um square: 1296 um2 at 1.5 fF/um2 plus 144 um of edge at 0.04 fF/um
    assert load(DESIGN).stage_capacitor.farad == pytest.approx(1.94976e-12, rel=1e-6)


def test_output_resistance_against_hand_figure():
    # Two stages of 1/(2.45 GHz * 1.94976 pF) = 209.3 Ohm and two 100 um diodes of 645 Ohm
    assert load(DESIGN).output_resistance_ohm == pytest.approx(2 * (209.33 + 2 * 645), rel=1e-4)


def test_divider_ratio_against_hand_figure():
    # 260 ohm/sq over 0.5 um, three segments of 50 um and two bends of 0.727 um, heads of 70 ohm each
    upper = load(DESIGN).limiter.upper
    assert upper.ohm == pytest.approx(260 * (150 + 2 * (2 / 1.85 * 0.506 + 0.18)) / 0.5 + 140, rel=1e-6)
