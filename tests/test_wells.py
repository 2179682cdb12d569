# Isolated p-well ties

import shutil
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from allstagesizer import load
from allstagesizer.layout import tech
from allstagesizer.rules import wells
from allstagesizer.rules.layout import LAYER_TABLE, kit_file
from builds import build as build_layout, toml_text

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dickson2.toml"
# The sizes with the shunt at n1, from which the isolated variants are made
SHUNT_N1 = ROOT / "tests" / "cases" / "dickson2_n1.toml"
BODIES = ["VSS", "anode", "anode", "anode"]


def build(folder, design):
    result, gds, _ = build_layout(folder, design)
    assert result.returncode == 0
    return gds


def variant(folder, bodies, form):
    table = tomllib.loads(SHUNT_N1.read_text())
    table["diode"]["bodies"] = bodies
    table["limiter"]["form"] = form
    design = folder / "variant.toml"
    design.write_text(toml_text(table))
    print(f"building {design} with bodies {bodies} and the {form} form")
    return design, build(folder, design)


@pytest.fixture(scope="module")
def isolated(tmp_path_factory):
    """The sizes with the shunt at n1 and D2 to D4 in isolated p-wells, and its GDS."""
    return variant(tmp_path_factory.mktemp("isolated"), BODIES, "shunt_n1")


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    print(f"building {DESIGN}")
    return build(tmp_path_factory.mktemp("plain"), DESIGN)


def report(result):
    for line in result.lines:
        print(line)
    for failure in result.failures:
        print(f"FAIL {failure}")


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def write(layout, path):
    layout.write(str(path))
    return path


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.LAYERS[name])))


def isolboxes(layout, top):
    """The n-well ring and opening of each placed isolbox, from the bottom of the column up.

    The diode column stacks D1 to D4 in chain order, so these are ISO2, ISO3 and ISO4.
    """
    found = []
    for instance in top.each_inst():
        if instance.cell.name.startswith("isolbox"):
            ring = region(layout, instance.cell, "NWell").transformed(instance.trans).merged()
            opening = db.Region(db.Polygon(list(next(ring.each()).each_point_hole(0))))
            found.append((ring, opening))
    return sorted(found, key=lambda pair: pair[0].bbox().bottom)


def corners(layout, top, name):
    """The lower left corner in um of one layer of each placed isolbox, from the bottom of the column up."""
    found = []
    for instance in top.each_inst():
        if instance.cell.name.startswith("isolbox"):
            box = region(layout, instance.cell, name).transformed(instance.trans).bbox()
            found.append((box.left * layout.dbu, box.bottom * layout.dbu))
    return sorted(found, key=lambda corner: corner[1])


class GatesApart:
    """A block whose element table puts every diode's gate on a net of its own."""

    def __init__(self, rectifier):
        self.rectifier = rectifier

    def __getattr__(self, name):
        return getattr(self.rectifier, name)

    def elements(self):
        return [replace(element, nets=(element.nets[0], f"gate_{element.name}", *element.nets[2:]))
                if element.role == "diode" else element for element in self.rectifier.elements()]


def cut_tie(layout, top, ring):
    """Delete the top cell's Via1 over an n-well ring, which leaves the ring's Metal1 off every plate."""
    index = layout.find_layer(*tech.LAYERS["Via1"])
    doomed = [shape for shape in top.shapes(index).each() if (db.Region(shape.bbox()) - ring).is_empty()]
    for shape in doomed:
        top.shapes(index).erase(shape)
    print(f"erased {len(doomed)} Via1 cuts over the n-well ring")
    assert doomed


def bridge(layout, top, opening):
    """Draw Metal1 from the n-well tie across to the guard ring inside the well, on the left side."""
    guard = ((region(layout, top, "Activ") & region(layout, top, "pSD")) & opening).bbox()
    middle = opening.bbox().center().y
    strap = db.Box(opening.bbox().left - 500, middle - 500, guard.left + 200, middle + 500)
    top.shapes(layout.find_layer(*tech.LAYERS["Metal1"])).insert(strap)
    print(f"Metal1 bridge {strap} from the n-well tie to the guard ring")


def test_isolated_diodes_pass(isolated):
    design, gds = isolated
    result = wells.check(design, gds)
    report(result)
    assert result.passed
    assert len(result.lines) == 3 and sorted(result.found) == ["ISO2", "ISO3", "ISO4"]


def test_nets_match_the_element_table(isolated):
    design, gds = isolated
    result = wells.check(design, gds)
    rectifier = load(design)
    boxes = [element for element in rectifier.elements() if element.kind == "isolbox"]

    # Count the isolbox instances and the element table's well nets by hand
    layout, top = read(gds)
    placed = sum(1 for instance in top.each_inst() if instance.cell.name.startswith("isolbox"))
    nets = {net for element in boxes for net in element.nets}
    print(f"isolbox instances {placed}, check {result.cells} cells and {result.wells} wells, element table "
          f"{len(boxes)}; nets {sorted(nets)} against {len(result.nets)} found")
    assert placed == result.cells == result.wells == len(boxes) == 3
    assert len(result.nets) == len(nets) == 5

    # Each terminal carries exactly the element table's net
    for element in boxes:
        found = result.found[element.name]
        for terminal, expected in zip(("isosub", "NWell", "bn"), element.nets):
            (net,) = found[terminal]
            assert net.labels == {expected}, (element.name, terminal)


def test_one_isolated_diode_passes(tmp_path):
    design, gds = variant(tmp_path, ["VSS", "VSS", "anode", "VSS"], "shunt_vout")
    result = wells.check(design, gds)
    report(result)
    assert result.passed
    assert result.lines == ["ISO3 (D3): NWell on n3, isosub on n2, bn on VSS, source and drain on n2 and n3"]


def test_unedited_copy_passes(isolated, tmp_path):
    design, gds = isolated
    layout, _ = read(gds)
    result = wells.check(design, write(layout, tmp_path / "copy.gds"))
    report(result)
    assert result.passed


def test_committed_design_has_nothing_to_check(plain):
    result = wells.check(DESIGN, plain)
    report(result)
    assert result.passed and result.nothing
    assert result.lines == ["no diode of dickson2 sits in an isolated p-well, so there is nothing to check"]


def test_wells_without_isolated_diodes_fail(isolated):
    _, gds = isolated
    result = wells.check(DESIGN, gds)
    report(result)
    assert not result.passed and not result.nothing
    assert "3 isolated p-wells" in result.failures[0]


def test_cut_tie_fails(isolated, tmp_path):
    design, gds = isolated
    layout, top = read(gds)
    ring, _ = isolboxes(layout, top)[1]
    cut_tie(layout, top, ring)
    result = wells.check(design, write(layout, tmp_path / "cut.gds"))
    report(result)
    assert not result.passed
    assert "ISO3 (D3) NWell: found an unlabelled net, expected n3" in result.failures
    assert len(result.failures) == 1


@pytest.mark.parametrize("cut", [False, True])
def test_tie_on_the_anode_fails(isolated, tmp_path, cut):
    print("tie moved to the anode" if cut else "tie joined to the anode while it stays on the cathode")
    design, gds = isolated
    layout, top = read(gds)
    ring, opening = isolboxes(layout, top)[1]
    if cut:
        cut_tie(layout, top, ring)
    bridge(layout, top, opening)
    result = wells.check(design, write(layout, tmp_path / "joined.gds"))
    report(result)
    assert not result.passed
    found = "n2" if cut else "n2+n3"
    assert f"ISO3 (D3) NWell: found {found}, expected n3" in result.failures


def test_two_wells_joined_fail(isolated, tmp_path):
    design, gds = isolated
    layout, top = read(gds)
    (lower, _), (upper, _) = isolboxes(layout, top)[:2]
    cut_tie(layout, top, lower)
    cut_tie(layout, top, upper)

    # Join the two floating ties with Metal1 up their left sides
    left = lower.bbox().left + 300
    strap = db.Box(left, lower.bbox().top - 900, left + 400, upper.bbox().bottom + 900)
    top.shapes(layout.find_layer(*tech.LAYERS["Metal1"])).insert(strap)
    result = wells.check(design, write(layout, tmp_path / "joined.gds"))
    report(result)
    assert "ISO2 NWell and ISO3 NWell: joined on an unlabelled net, expected n2 and n3 apart" in result.failures


def test_missing_gds_fails(isolated, tmp_path):
    design, _ = isolated
    result = wells.check(design, tmp_path / "absent.gds")
    report(result)
    assert not result.passed
    assert result.failures == [f"{tmp_path / 'absent.gds'}: no such GDS file"]


def test_garbled_gds_fails(isolated, tmp_path):
    design, gds = isolated
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    result = wells.check(design, garbled)
    report(result)
    assert not result.passed and "cannot be read" in result.failures[0]


def test_missing_gds_fails_with_nothing_to_check(tmp_path):
    result = wells.check(DESIGN, tmp_path / "absent.gds")
    report(result)
    assert not result.passed and not result.nothing


def test_gds_without_isolbox_cells_fails(isolated, tmp_path):
    design, gds = isolated
    layout, _ = read(gds)
    for cell in [cell for cell in layout.each_cell() if cell.name.startswith("isolbox")]:
        layout.delete_cell(cell.cell_index())
    result = wells.check(design, write(layout, tmp_path / "bare.gds"))
    report(result)
    assert not result.passed
    assert "the GDS places 0 isolbox cells, the element table has 3 isolboxes" in result.failures


def test_extra_wells_fit_no_isolbox(isolated, tmp_path):
    # The GDS of D2 to D4 in isolated p-wells against a design that isolates D3 alone
    _, gds = isolated
    table = tomllib.loads(SHUNT_N1.read_text())
    table["diode"]["bodies"] = ["VSS", "VSS", "anode", "VSS"]
    design = tmp_path / "one_isolated.toml"
    design.write_text(toml_text(table))
    result = wells.check(design, gds)
    report(result)
    unpaired = [failure for failure in result.failures if "fits no isolbox of the element table: NWell on " in failure]
    assert not result.passed and len(unpaired) == 2
    assert "the GDS places 3 isolbox cells, the element table has 1 isolboxes" in result.failures


def test_plain_gds_for_isolated_design_fails(isolated, plain):
    design, _ = isolated
    result = wells.check(design, plain)
    report(result)
    assert not result.passed


def test_missing_cathode_label_fails(isolated, tmp_path):
    design, gds = isolated
    layout, top = read(gds)
    index = layout.find_layer(tech.LAYERS["Metal2"][0], tech.LABEL_DATATYPE)
    labels = [shape for shape in top.shapes(index).each() if shape.is_text() and shape.text_string == "n3"]
    assert len(labels) == 1
    top.shapes(index).erase(labels[0])
    result = wells.check(design, write(layout, tmp_path / "unlabelled.gds"))
    report(result)
    assert not result.passed
    assert "the label n3 is missing from the top cell" in result.failures
    assert "ISO3 (D3) NWell: found an unlabelled net, expected n3" in result.failures


def test_label_off_its_metal_fails(isolated, tmp_path):
    design, gds = isolated
    layout, top = read(gds)
    index = layout.find_layer(tech.LAYERS["Metal2"][0], tech.LABEL_DATATYPE)
    (label,) = [shape for shape in top.shapes(index).each() if shape.is_text() and shape.text_string == "n3"]
    label.text_pos = db.Vector(-5000, -5000)
    result = wells.check(design, write(layout, tmp_path / "astray.gds"))
    report(result)
    assert "the label n3 at (-5.00, -5.00) um lies on no Metal2" in result.failures


@pytest.mark.parametrize("dropped", ["nBuLay.drawing", "Metal2.text"])
def test_missing_layer_fails(isolated, tmp_path, monkeypatch, dropped):
    design, gds = isolated

    # Copy the kit's tables and drop one layer from the layer table
    root = tmp_path / "kit"
    for relative in (LAYER_TABLE, tech.KIT_RULES):
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit_file(relative), root / relative)
    table = root / LAYER_TABLE
    text = table.read_text()
    start = text.index(f"<name>{dropped}</name>")
    opening, closing = text.rindex("<properties>", 0, start), text.index("</properties>", start)
    table.write_text(text[:opening] + text[closing + len("</properties>"):])
    print(f"dropped {dropped} from {table}")
    monkeypatch.setenv("PDK_ROOT", str(root))

    result = wells.check(design, gds)
    report(result)
    assert result.failures == [f"the kit's layer table {table} has no {dropped}"]


def test_missing_design_fails(plain, tmp_path):
    result = wells.check(tmp_path / "absent.toml", plain)
    report(result)
    assert not result.passed and "no such design file" in result.failures[0]


def test_garbled_design_fails(plain, tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(DESIGN.read_text().replace("stages = 2", "stages = ["))
    result = wells.check(garbled, plain)
    report(result)
    assert not result.passed and str(garbled) in result.failures[0]


def test_unset_kit_fails(isolated, monkeypatch):
    design, gds = isolated
    monkeypatch.delenv("PDK_ROOT")
    tech._kit_rules.cache_clear()
    try:
        result = wells.check(design, gds)
    finally:
        tech._kit_rules.cache_clear()
    report(result)
    assert not result.passed and "PDK_ROOT" in result.failures[0]


def test_command_line(isolated, tmp_path):
    design, gds = isolated
    command = [sys.executable, "-m", "allstagesizer.rules.wells"]
    passed = subprocess.run([*command, str(design), str(gds)], cwd=ROOT, capture_output=True, text=True)
    print(passed.stdout + passed.stderr)
    assert passed.returncode == 0
    assert len([line for line in passed.stdout.splitlines() if line.startswith("ISO")]) == 3

    failed = subprocess.run([*command, str(design), str(tmp_path / "absent.gds")], cwd=ROOT, capture_output=True,
                            text=True)
    print(failed.stdout + failed.stderr)
    assert failed.returncode == 1
    assert "FAIL" in failed.stdout


@pytest.mark.parametrize("scores, chosen", [
    ({(0, 0): 3, (0, 1): 5, (1, 0): 4, (1, 1): 1}, {1: 0, 0: 1}),
    ({(0, 0): 5, (0, 1): 3, (1, 0): 1, (1, 1): 4}, {0: 0, 1: 1}),
    ({(0, 0): 2, (0, 1): 2, (1, 0): 2, (1, 1): 2}, {0: 0, 1: 1}),
    ({(0, 0): 0, (1, 0): 1}, {0: 1}),
    ({(0, 0): 0}, {}),
])
def test_wells_pair_with_the_best_fitting_element(scores, chosen):
    print(f"scores {scores} give {wells.assign(scores)}")
    assert wells.assign(scores) == chosen


def test_agreement_against_a_hand_count():
    # An exact source or drain net counts 2, a net joined with another 1, and NWell and isosub 1 each
    def net(*labels):
        return SimpleNamespace(labels=set(labels))

    box = SimpleNamespace(nets=("n1", "n2", "VSS"))
    diode = SimpleNamespace(nets=("n1", "n1", "n2", "n1"))
    exact = {"source and drain": [net("n1"), net("n2")], "NWell": [net("n2")], "isosub": [net("n1")]}
    joined = {"source and drain": [net("n1"), net("n2", "n3")], "NWell": [net("n2", "n3")], "isosub": [net("n1")]}
    apart = {"source and drain": [net("n3"), net("VOUT")], "NWell": [net("VOUT")], "isosub": [net("n3")]}
    found = [wells.agreement(nets, box, diode) for nets in (exact, joined, apart)]
    print(f"exact, joined and apart score {found}")
    assert found == [2 + 2 + 1 + 1, 2 + 1 + 0 + 1, 0]


def isolbox_cell(layout):
    (cell,) = [cell for cell in layout.each_cell() if cell.name.startswith("isolbox")]
    return cell


def trim_buried_layer(layout, short_um):
    """Redraw the isolbox's nBuLay over the opening of its n-well ring, short on its right by the given um."""
    cell = isolbox_cell(layout)
    ring = region(layout, cell, "NWell").merged()
    opening = db.Polygon(list(next(ring.each()).each_point_hole(0))).bbox()
    index = layout.find_layer(*tech.LAYERS["nBuLay"])
    cell.shapes(index).clear()
    cell.shapes(index).insert(db.Box(opening.left, opening.bottom, opening.right - round(short_um / layout.dbu),
                                     opening.top))


def open_ring(layout):
    """Cut a 1 um slot through the left side of the isolbox's n-well ring."""
    cell = isolbox_cell(layout)
    ring = region(layout, cell, "NWell").merged()
    left, middle = ring.bbox().left, ring.bbox().center().y
    slot = db.Region(db.Box(left - 100, middle - 500, left + 1200, middle + 500))
    index = layout.find_layer(*tech.LAYERS["NWell"])
    cell.shapes(index).clear()
    cell.shapes(index).insert(ring - slot)
    print(f"slot {slot.bbox()} cut through the left side of the n-well ring")


@pytest.mark.parametrize("short_um", [0.0, 0.005])
def test_buried_layer_must_close_the_well(isolated, tmp_path, short_um):
    print(f"nBuLay trimmed to the opening, {short_um} um short on its right")
    design, gds = isolated
    layout, _ = read(gds)
    trim_buried_layer(layout, short_um)
    result = wells.check(design, write(layout, tmp_path / "buried.gds"))
    report(result)
    if short_um == 0:
        assert result.passed
    else:
        assert not result.passed
        assert sum("leaves part of the p-well open" in failure for failure in result.failures) == 3


def test_open_nwell_ring_fails(isolated, tmp_path):
    design, gds = isolated
    layout, _ = read(gds)
    open_ring(layout)
    result = wells.check(design, write(layout, tmp_path / "open.gds"))
    report(result)
    assert not result.passed
    for name in ("ISO2 (D2)", "ISO3 (D3)", "ISO4 (D4)"):
        assert f"{name}: no isolated p-well found" in " ".join(result.failures)


def test_open_well_is_named_by_its_ring_corner(isolated, tmp_path):
    design, gds = isolated
    layout, top = read(gds)
    trim_buried_layer(layout, 0.005)
    rings = corners(layout, top, "NWell")
    print(f"n-well ring corners {rings}")
    assert len(rings) == 3
    result = wells.check(design, write(layout, tmp_path / "buried.gds"))
    report(result)
    opened = [failure for failure in result.failures if "open to the substrate" in failure]
    assert sorted(opened) == sorted(f"the isolated p-well at ({x:.2f}, {y:.2f}) um: its nBuLay leaves part of the "
                                    "p-well open to the substrate" for x, y in rings)


def test_broken_ring_is_named_by_its_buried_layer_corner(isolated, tmp_path):
    design, gds = isolated
    layout, top = read(gds)
    open_ring(layout)
    buried = corners(layout, top, "nBuLay")
    print(f"nBuLay corners {buried}")
    assert len(buried) == 3
    result = wells.check(design, write(layout, tmp_path / "open.gds"))
    report(result)
    broken = [failure for failure in result.failures if "openings" in failure]
    assert sorted(broken) == sorted(f"the isolated p-well at ({x:.2f}, {y:.2f}) um: its n-well has 0 openings, "
                                    "not one closed ring" for x, y in buried)


@pytest.mark.parametrize("gates", ["on the anodes", "apart"])
def test_source_and_drain_failure_names_the_expected_nets(isolated, tmp_path, monkeypatch, gates):
    print(f"diode gates {gates}")
    design, gds = isolated

    # Move the diode gates off the anode, which the message must not read for the drain
    if gates == "apart":
        monkeypatch.setattr(wells, "load", lambda path: GatesApart(load(path)))

    # Join n2 and n3 through the tie of ISO3
    layout, top = read(gds)
    _, opening = isolboxes(layout, top)[1]
    bridge(layout, top, opening)
    result = wells.check(design, write(layout, tmp_path / "joined.gds"))
    report(result)
    switched = [failure for failure in result.failures if "source and drain" in failure]
    assert switched == ["D2 source and drain: found n1 and n2+n3, expected n1 and n2",
                        "D3 source and drain: found n2+n3, expected n2 and n3",
                        "D4 source and drain: found VOUT and n2+n3, expected n3 and VOUT"]


def test_isolbox_cell_variant_is_counted(isolated, tmp_path):
    design, gds = isolated
    layout, _ = read(gds)
    cell = isolbox_cell(layout)
    layout.rename_cell(cell.cell_index(), "isolbox$1")
    print(f"isolbox cell renamed to {cell.name}")
    result = wells.check(design, write(layout, tmp_path / "variant.gds"))
    report(result)
    assert result.passed
    assert (result.cells, result.wells) == (3, 3)
