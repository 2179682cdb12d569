# Layout generator

import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from allstagesizer import SizeError, devices, load
from allstagesizer.layout import tech
from builds import build, toml_text

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dickson2.toml"
# The sizes with the shunt at n1, from which the variants of other forms, stage counts and bodies are made
SHUNT_N1 = ROOT / "tests" / "cases" / "dickson2_n1.toml"
PINS = {"RFIN", "VOUT", "VSS"}
INNER = {"n1", "n2", "n3", "lg"}


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    result, gds, _ = build(tmp_path_factory.mktemp("layout"), DESIGN)
    assert result.returncode == 0
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def labels(layout, cell, datatype):
    """Text labels of the top cell by metal, for one datatype."""
    found = {}
    for metal in tech.METALS:
        number, _ = tech.LAYERS[metal]
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, set()).add(metal)
    return found


def test_one_top_cell_named_after_the_design(block):
    assert [cell.name for cell in block.top_cells()] == ["dickson2"]


def test_pins_and_inner_nodes_are_labelled(block):
    top = block.top_cell()
    texts = labels(block, top, tech.LABEL_DATATYPE)
    print(f"labels: {sorted(texts)}")
    assert PINS | INNER <= set(texts)

    # Every pin also has a pin shape on its metal
    for name in PINS:
        (metal,) = texts[name]
        number, _ = tech.LAYERS[metal]
        index = block.find_layer(number, tech.PIN_DATATYPE)
        assert index is not None and not top.shapes(index).is_empty(), name


def test_every_device_is_a_kit_pcell(block):
    names = sorted(cell.name for cell in block.each_cell() if cell.name != "dickson2")
    print(f"cells: {names}")
    assert names
    assert all(re.match(r"(nmos|cmim|rppd|isolbox)", name) for name in names)


def test_bad_design_writes_no_layout(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text(re.sub(r"finger_width_um = [0-9.]+", "finger_width_um = 0.25", DESIGN.read_text(),
                             count=1))
    result, gds, lef = build(tmp_path, broken)
    assert result.returncode == 2
    assert "finger width" in result.stderr
    assert not gds.exists() and not lef.exists()


def test_missing_design_fails(tmp_path):
    result, gds, _ = build(tmp_path, tmp_path / "absent.toml")
    assert result.returncode != 0
    assert not gds.exists()


def variant(tmp_path, stages=2, form="shunt_vout", bodies=None):
    """The sizes with the shunt at n1, with another stage count, limiter form or body list."""
    table = tomllib.loads(SHUNT_N1.read_text())
    table["stages"] = stages
    table["diode"]["bodies"] = bodies or ["VSS"] * (2 * stages)
    table["limiter"]["form"] = form
    if form == "stack":
        del table["limiter"]["upper"], table["limiter"]["lower"]
        table["limiter"]["count"] = 3
    path = tmp_path / "variant.toml"
    path.write_text(toml_text(table))
    return path


def built(tmp_path, design):
    result, gds, _ = build(tmp_path, design)
    assert result.returncode == 0
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def layer(layout, cell, name, recursive=False):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)) if recursive else db.Region(cell.shapes(index))


def placed(layout, prefix, name):
    """Each placed kit cell whose name starts with the prefix, as the region of one of its layers."""
    top = layout.top_cell()
    found = []
    for instance in top.each_inst():
        if instance.cell.name.startswith(prefix):
            found.append(layer(layout, instance.cell, name, True).transformed(instance.trans))
    return found


def rings(layout):
    """Closed rings of Activ under pSD in the top cell, each as its polygon and the region of its hole."""
    top = layout.top_cell()
    ties = (layer(layout, top, "Activ") & layer(layout, top, "pSD")).merged()
    return [(polygon, db.Region(db.Polygon(list(polygon.each_point_hole(0)))))
            for polygon in ties.each() if polygon.holes() == 1]


def check_labels(layout, design):
    top = layout.top_cell()
    texts = labels(layout, top, tech.LABEL_DATATYPE)
    inner = load(design).inner_nodes
    print(f"labels: {sorted(texts)}, inner nodes: {inner}")
    assert PINS | set(inner) <= set(texts)
    for name in PINS:
        for metal in texts[name]:
            index = layout.find_layer(tech.LAYERS[metal][0], tech.PIN_DATATYPE)
            assert index is not None and not top.shapes(index).is_empty(), name


@pytest.mark.parametrize("stages, form", [(1, "shunt_vout"), (3, "shunt_vout"), (2, "stack")])
def test_any_chain_labels_every_inner_node(tmp_path, stages, form):
    print(f"building {stages} stages with a {form} limiter")
    design = variant(tmp_path, stages, form)
    layout = built(tmp_path, design)
    check_labels(layout, design)
    devices_drawn = placed(layout, "nmos", "Activ")
    print(f"{len(devices_drawn)} nmos PCells")
    assert len(devices_drawn) == len(load(design).mosfets())


def test_shunt_at_n1_has_its_own_ring(tmp_path):
    design = variant(tmp_path, form="shunt_n1")
    layout = built(tmp_path, design)
    check_labels(layout, design)

    # Find ML1 by its size, then the one ring whose hole holds it
    limiter = load(design).limiter.device
    activs = placed(layout, "nmos", "Activ")
    shunt = [activ for activ in activs
             if abs(activ.bbox().height() * layout.dbu - limiter.finger_width_um) < 1e-3
             and abs(activ.bbox().width() * layout.dbu - limiter.activ_length_um) < 1e-3]
    assert len(shunt) == 1
    holding = [hole for _, hole in rings(layout) if (shunt[0] - hole).is_empty()]
    print(f"{len(holding)} rings around ML1")
    assert len(holding) == 1
    inside = [activ for activ in activs if not (activ & holding[0]).is_empty()]
    assert len(inside) == 1


def test_isolated_diodes_sit_in_their_own_isolbox(tmp_path):
    design = variant(tmp_path, form="shunt_n1", bodies=["VSS", "anode", "anode", "anode"])
    layout = built(tmp_path, design)
    check_labels(layout, design)
    rectifier = load(design)
    wells = [element.device for element in rectifier.elements() if element.kind == "isolbox"]
    assert len(wells) == len(rectifier.isolated) == 3

    # One isolbox per isolated diode, each drawn at the element's w (y) and l (x)
    drawn = placed(layout, "isolbox", "NWell")
    sizes = sorted((round(well.bbox().width() * layout.dbu, 3), round(well.bbox().height() * layout.dbu, 3))
                   for well in drawn)
    print(f"isolbox n-wells (x by y): {sizes}, elements: {[(well.length_um, well.width_um) for well in wells]}")
    assert sizes == sorted((well.length_um, well.width_um) for well in wells)

    # Each opening holds one nmos and one closed guard ring
    activs = placed(layout, "nmos", "Activ")
    for well in drawn:
        opening = db.Region(db.Polygon(list(next(well.merged().each()).each_point_hole(0))))
        assert len([activ for activ in activs if (activ - opening).is_empty()]) == 1
        assert len([ring for ring, _ in rings(layout) if (db.Region(ring) - opening).is_empty()]) == 1


REFUSAL = """
import sys
sys.path.insert(0, ROOT)
import pya
from allstagesizer import devices, load, rectifier
from allstagesizer.layout.canvas import LayoutError
from allstagesizer.layout.top import draw

CHANGE

try:
    draw(pya.Layout(), load(DESIGN))
except LayoutError as error:
    print(f"refused: {error}")
else:
    print("drawn")
"""

NARROW = """
around = devices.IsolatedWell.around.__func__
def smaller(cls, mosfet):
    well = around(cls, mosfet)
    return cls(round(well.width_um - DY, 6), round(well.length_um - DX, 6))
devices.IsolatedWell.around = classmethod(smaller)
"""


def draw_changed(tmp_path, change):
    """Draw the isolated n1 design in KLayout after a change to the generator, and give what it printed."""
    design = variant(tmp_path, form="shunt_n1", bodies=["VSS", "anode", "anode", "anode"])
    script = tmp_path / "refusal.py"
    script.write_text(REFUSAL.replace("ROOT", repr(str(ROOT))).replace("DESIGN", repr(str(design)))
                      .replace("CHANGE", change))
    env = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"),
               TMPDIR=str(tmp_path))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, capture_output=True, text=True,
                            check=False)
    print(result.stdout + result.stderr)
    return result.stdout


@pytest.mark.parametrize("dx, dy", [(0.0, 0.0), (0.01, 0.0), (0.0, 0.01)])
def test_well_too_small_for_its_block_is_refused(tmp_path, dx, dy):
    print(f"well {dx} um shorter in x and {dy} um shorter in y than the element table gives")
    output = draw_changed(tmp_path, NARROW.replace("DX", repr(dx)).replace("DY", repr(dy)))
    if dx == dy == 0.0:
        assert output.strip() == "drawn"
    else:
        assert "refused: D2: its block needs an isolated p-well" in output
        assert "ISO2" in output


def test_body_off_the_substrate_needs_an_isolbox(tmp_path):
    change = ("elements = rectifier.Rectifier.elements\n"
              "rectifier.Rectifier.elements = lambda self: [e for e in elements(self) if e.kind != 'isolbox']\n")
    output = draw_changed(tmp_path, change)
    assert "refused: D2: its body is on n1" in output


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A kit folder whose rule file the test writes, read afresh."""
    folder = tmp_path / "kit" / Path(tech.KIT_RULES).parent
    folder.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    tech._kit_rules.cache_clear()
    yield folder / Path(tech.KIT_RULES).name
    tech._kit_rules.cache_clear()


def test_kit_rules_are_read_by_name():
    tech._kit_rules.cache_clear()
    print(f"NW.f {tech.kit_rule('NW.f')} um, nmosi.b {tech.kit_rule('nmosi.b')} um")
    assert tech.kit_rule("NW.f") == pytest.approx(0.24)
    assert tech.kit_rule("NBL.c") == pytest.approx(3.2)


@pytest.mark.parametrize("text, words", [
    (None, "is missing"),
    ("{", "no techParams"),
    ('{"Layers": {}}', "no techParams"),
    ('{"techParams": {"NW_f": "0.24u"}}', "no value in um for the rule NW.f"),
    ('{"techParams": {"NW_b": 0.62}}', "no value in um for the rule NW.f"),
])
def test_missing_or_garbled_kit_rules_fail(kit, text, words):
    if text is not None:
        kit.write_text(text)
    with pytest.raises(tech.KitError, match=words):
        tech.kit_rule("NW.f")
    with pytest.raises(SizeError, match=words):
        devices.IsolatedWell.around(load(DESIGN).diode)


def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    tech._kit_rules.cache_clear()
    try:
        with pytest.raises(tech.KitError, match="PDK_ROOT"):
            tech.kit_rule("NW.f")
    finally:
        tech._kit_rules.cache_clear()


@pytest.mark.parametrize("space, inner, enclosure, margin", [
    (0.50, 0.39, 1.24, 0.59),
    (0.70, 0.39, 1.24, 0.70),
    (0.24, 0.80, 1.24, 0.80),
    (0.24, 0.39, 1.50, 0.85),
])
def test_well_margin_is_the_largest_rule(kit, space, inner, enclosure, margin):
    kit.write_text(json.dumps({"techParams": {"NW_f": space, "nmosi_c": inner, "nmosi_b": enclosure}}))
    diode = load(DESIGN).diode
    well = devices.IsolatedWell.around(diode)
    edge = devices.ISOLBOX_RING_UM + margin
    print(f"NW.f {space}, nmosi.c {inner}, nmosi.b {enclosure}: {well}")
    assert well.length_um == pytest.approx(diode.activ_length_um + 2 * devices.BLOCK_SIDE_UM + 2 * edge, abs=0.01)
    assert well.width_um == pytest.approx(diode.finger_width_um + devices.BLOCK_BELOW_UM + devices.BLOCK_ABOVE_UM
                                          + 2 * edge, abs=0.01)
