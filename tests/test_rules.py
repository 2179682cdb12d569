# Own layout checks: guard rings, LU.b and wide-metal spacing

import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from allstagesizer import load
from allstagesizer.layout import tech
from allstagesizer.rules import guard, latchup, layout, metal
from builds import build as build_layout, toml_text
from cases import rule_layouts as cases

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dickson2.toml"
# The sizes with the shunt at n1, from which the isolated variant is made
SHUNT_N1 = ROOT / "tests" / "cases" / "dickson2_n1.toml"
FAULTS = ROOT / "tests" / "faults"


def report(result):
    for line in result.lines:
        print(line)
    for failure in result.failures:
        print(f"FAIL {failure}")


def build(folder, design, root=ROOT):
    result, gds, _ = build_layout(folder, design, root)
    assert result.returncode == 0
    return gds


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    print(f"building {DESIGN}")
    return build(tmp_path_factory.mktemp("block"), DESIGN)


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A copy of the kit's layer table and rule table under a PDK_ROOT of its own, to edit."""
    root = tmp_path / "kit"
    for relative in (layout.LAYER_TABLE, layout.RULE_TABLE):
        target = root / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(layout.kit_file(relative), target)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def drop_layer(kit, name):
    """Remove one layer from the copied layer table."""
    table = kit / layout.LAYER_TABLE
    text = table.read_text()
    start = text.index(f"<name>{name}</name>")
    opening, closing = text.rindex("<properties>", 0, start), text.index("</properties>", start)
    table.write_text(text[:opening] + text[closing + len("</properties>"):])
    print(f"dropped {name} from {table}")


def drop_rule(kit, name):
    table = kit / layout.RULE_TABLE
    rules = json.loads(table.read_text())
    del rules["drc_rules"][name]
    table.write_text(json.dumps(rules))
    print(f"dropped {name} from {table}")


# The kit's tables

def test_generator_layers_agree_with_the_kit():
    table = layout.layer_table()
    for name, numbers in tech.LAYERS.items():
        assert table[f"{name}.drawing"] == numbers, name
    for metal in tech.METALS:
        number, _ = tech.LAYERS[metal]
        assert table[f"{metal}.text"] == (number, tech.LABEL_DATATYPE)
        assert table[f"{metal}.pin"] == (number, tech.PIN_DATATYPE)


def test_kit_rules_by_name():
    assert layout.kit_rule("LU.b") == 20.0
    assert [layout.kit_rule(name) for name in ("M1.e", "M1.e_w", "M1.e_cr")] == [0.22, 0.3, 1.0]
    assert [layout.kit_rule(name) for name in ("TM2.bR", "TM2.bR_w", "TM2.bR_cr")] == [5.0, 5.0, 50.0]


def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(layout.CheckError, match="PDK_ROOT"):
        layout.layer_table()


def test_garbled_layer_table_fails(kit):
    (kit / layout.LAYER_TABLE).write_text("<layer-properties><properties>")
    with pytest.raises(layout.CheckError, match="cannot be read"):
        layout.layer_table()


def test_layer_without_numbers_fails(kit):
    table = kit / layout.LAYER_TABLE
    table.write_text(table.read_text().replace("<source>1/0</source>", "<source>Activ</source>", 1))
    with pytest.raises(layout.CheckError, match="not a layer/datatype pair"):
        layout.layer_table()


def test_kit_tables_are_parsed_once_per_file(kit):
    layout.parsed_rules.cache_clear()
    layout.parsed_layers.cache_clear()
    for _ in range(3):
        layout.kit_rule("LU.b")
        layout.kit_layers(["Activ", "Metal1"])
    rules, layers = layout.parsed_rules.cache_info(), layout.parsed_layers.cache_info()
    print(f"rule table parsed {rules.misses} times, layer table {layers.misses} times, in 3 reads")
    assert (rules.misses, layers.misses) == (1, 1)

    # Garble both tables after they were parsed
    (kit / layout.RULE_TABLE).write_text("{")
    (kit / layout.LAYER_TABLE).write_text("<layer-properties><properties>")
    with pytest.raises(layout.CheckError, match="holds no drc_rules table"):
        layout.kit_rule("LU.b")
    with pytest.raises(layout.CheckError, match="cannot be read"):
        layout.kit_layers(["Activ"])

    # Remove them
    (kit / layout.RULE_TABLE).unlink()
    (kit / layout.LAYER_TABLE).unlink()
    with pytest.raises(layout.CheckError, match="rule table .* is missing"):
        layout.kit_rule("LU.b")
    with pytest.raises(layout.CheckError, match="layer table .* is missing"):
        layout.kit_layers(["Activ"])


# LU.b

@pytest.mark.parametrize("distance, passed", [(19.9, True), (20.0, True), (20.1, False)])
def test_latchup_limit(tmp_path, distance, passed):
    result = latchup.check(cases.latchup_beside(tmp_path, distance))
    report(result)
    assert result.passed is passed
    assert result.farthest.farthest_um == pytest.approx(distance, abs=0.006)
    if not passed:
        assert "reaches 20.100 um from the nearest tie" in result.failures[0]


def test_latchup_distance_against_hand_calculation(tmp_path):
    # Far corner (10, 13) um against the tie's corner (1, 1) um: sqrt(9^2 + 12^2) = 15 um
    result = latchup.check(cases.latchup_diagonal(tmp_path))
    report(result)
    assert result.passed
    assert result.farthest.farthest_um == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("far_side", ["left", "right"])
def test_latchup_reports_the_farthest_area(tmp_path, far_side):
    result = latchup.check(cases.latchup_two_areas(tmp_path, far_side))
    report(result)
    assert sorted(round(area.farthest_um, 2) for area in result.areas) == [5.0, 12.0]
    assert result.farthest.farthest_um == pytest.approx(12.0, abs=0.006)
    assert "farthest N+ point 12.00" in result.lines[0]


def test_latchup_needs_a_contacted_tie(tmp_path):
    result = latchup.check(cases.latchup_untied(tmp_path))
    report(result)
    assert result.failures == ["substrate: 1 N+ areas and no contacted substrate tie"]


def test_latchup_built_block_passes(block):
    result = latchup.check(block, "dickson2")
    report(result)
    assert result.passed
    assert len(result.areas) == len(load(DESIGN).mosfets())
    assert 0 < result.farthest.farthest_um < 20


@pytest.mark.parametrize("well", ["crossing", "abutting"])
def test_latchup_nwell_is_no_tie(tmp_path, well):
    """An N+ area 2 um beside bare p+ that touches an n-well, and 40 um from the one contacted tie.

    The well holds the only contact near the N+ area: on the p+ that crosses into it, or on an
    n-tap inside it beside bare p+ that abuts it. Neither well nor bare p+ ties the substrate.
    """
    drawing = cases.Drawing()
    cases.tie(drawing, 0.0, 0.0, 1.0, 5.0)
    drawing.box("NWell", 30.0, -1.0, 36.0, 6.0)
    if well == "crossing":
        drawing.box("Activ", 34.0, 0.0, 38.0, 5.0)
        drawing.box("pSD", 33.9, -0.1, 38.1, 5.1)
        drawing.box("Cont", 34.5, 2.42, 34.66, 2.58)
    else:
        drawing.box("Activ", 31.0, 0.0, 35.0, 5.0)
        drawing.box("Cont", 32.92, 2.42, 33.08, 2.58)
        cases.tie(drawing, 36.0, 0.0, 38.0, 5.0, contacts=False)
    drawing.box("Activ", 39.0, 0.0, 41.0, 5.0)
    result = latchup.check(drawing.write(tmp_path / f"latchup_well_{well}.gds"))
    report(result)
    assert result.farthest.farthest_um == pytest.approx(40.0, abs=0.006)
    assert "1 N+ areas, 1 ties" in result.lines[0]
    assert len(result.failures) == 1 and "reaches 40.000 um from the nearest tie" in result.failures[0]


TIE = db.Region(db.Box(0, 0, 1000, 1000))


@pytest.mark.parametrize("box", [(100, 100, 900, 900), (0, 0, 1000, 1000)])
def test_latchup_area_inside_the_ties_is_at_no_distance(box):
    distance = latchup.farthest(db.Region(db.Box(*box)), TIE)
    print(f"area {box} inside the tie {TIE.bbox()}: farthest point {distance} dbu from it")
    assert distance == 0


def test_latchup_area_beside_the_ties_is_a_step_away():
    # One database unit out, measured to the search step
    distance = latchup.farthest(db.Region(db.Box(1000, 0, 1001, 1000)), TIE)
    print(f"area one dbu beside the tie: farthest point {distance} dbu from it")
    assert 0 < distance <= latchup.STEP_DBU


@pytest.mark.parametrize("box, radius, inside", [
    ((100, 100, 900, 900), 0, True),
    ((500, 500, 1500, 900), 0, False),
    ((1000, 0, 1001, 1000), 0, False),
    ((1000, 0, 1001, 1000), 1, True),
    ((1000, 0, 1002, 1000), 1, False),
    ((500, 500, 1500, 900), 500, True),
    ((500, 500, 1500, 900), 499, False),
])
def test_latchup_cover_by_radius(box, radius, inside):
    found = latchup.covered(db.Region(db.Box(*box)), TIE, radius)
    print(f"area {box} within {radius} dbu of the tie {TIE.bbox()}: {found}")
    assert found is inside


# Wide-metal spacing

@pytest.mark.parametrize("metal_name, width, space, run, passed", [
    # M1.e: 0.22 um beside lines wider than 0.3 um, run above 1 um
    ("Metal1", 0.31, 0.22, 2.0, True),
    ("Metal1", 0.31, 0.21, 2.0, False),
    ("Metal1", 0.30, 0.21, 2.0, True),
    ("Metal1", 0.31, 0.21, 1.0, True),
    ("Metal1", 0.31, 0.21, 1.01, False),
    # M1.f: 0.6 um beside lines wider than 10 um, run above 10 um
    ("Metal1", 10.01, 0.60, 12.0, True),
    ("Metal1", 10.01, 0.59, 12.0, False),
    ("Metal1", 10.0, 0.59, 12.0, True),
    ("Metal1", 10.01, 0.59, 10.0, True),
    ("Metal1", 10.01, 0.59, 10.01, False),
    # Mn.e and Mn.f on Metal2 to Metal5
    ("Metal2", 0.40, 0.24, 2.0, True),
    ("Metal2", 0.40, 0.23, 2.0, False),
    ("Metal3", 0.39, 0.23, 2.0, True),
    ("Metal5", 0.40, 0.23, 1.01, False),
    ("Metal5", 0.40, 0.23, 1.0, True),
    ("Metal3", 10.01, 0.59, 10.01, False),
    ("Metal3", 10.01, 0.60, 10.01, True),
    # TM2.bR: 5 um beside lines wider than 5 um, run above 50 um
    ("TopMetal2", 5.01, 4.99, 50.01, False),
    ("TopMetal2", 5.01, 5.0, 50.01, True),
    ("TopMetal2", 5.0, 4.99, 50.01, True),
    ("TopMetal2", 5.01, 4.99, 50.0, True),
])
def test_wide_metal_limits(tmp_path, metal_name, width, space, run, passed):
    result = metal.check(cases.metal_pair(tmp_path, metal_name, width, space, run))
    report(result)
    assert result.passed is passed
    if not passed:
        assert all(failure.startswith(f"{metal_name} ") for failure in result.failures)
        assert f"{space:.3f} um at" in result.failures[0]


@pytest.mark.parametrize("below, above", [(0.35, 0.5), (0.5, 0.35)])
def test_wide_metal_reports_the_least_space(tmp_path, below, above):
    # Drawn at 0.35 um and 0.5 um beside a 1 um line, so the least space is 0.35 um
    result = metal.check(cases.metal_two_neighbours(tmp_path, "Metal2", below, above))
    report(result)
    assert result.passed
    (rule,) = [rule for rule in result.rules if (rule.metal, rule.name) == ("Metal2", "Mn.e")]
    assert rule.least_um == pytest.approx(0.35, abs=1e-6)
    assert rule.violations == 0


@pytest.mark.parametrize("above, failures", [
    (0.22, ["Metal2 Mn.e: 0.200 um at (0.87, -0.20) um, under 0.24 um",
            "Metal2 Mn.e: 0.220 um at (0.90, 1.00) um, under 0.24 um"]),
    (0.5, ["Metal2 Mn.e: 0.200 um at (0.87, -0.20) um, under 0.24 um"]),
])
def test_wide_metal_counts_each_violation(tmp_path, above, failures):
    # The wide line's edge is flagged where it lies within 0.24 um of the neighbour, which starts at x = 1 um:
    # 1 - sqrt(0.24^2 - 0.2^2) = 0.87 um below and 1 - sqrt(0.24^2 - 0.22^2) = 0.90 um above
    result = metal.check(cases.metal_two_neighbours(tmp_path, "Metal2", 0.2, above))
    report(result)
    counts = {(rule.metal, rule.name): rule.violations for rule in result.rules if rule.violations}
    print(f"neighbours at 0.2 um and {above} um: violations {counts}")
    assert counts == {("Metal2", "Mn.e"): len(failures)}
    assert result.failures == failures


@pytest.mark.parametrize("metal_name, name, width, space, run, least", [
    # TM2.bR is searched out to 50 um, M1.e out to 2.2 um
    ("TopMetal2", "TM2.bR", 5.01, 6.0, 50.01, 6.0),
    ("Metal1", "M1.e", 0.31, 2.0, 2.0, 2.0),
    ("Metal1", "M1.e", 0.31, 3.0, 2.0, None),
])
def test_wide_metal_search_reaches_ten_spaces(tmp_path, metal_name, name, width, space, run, least):
    result = metal.check(cases.metal_pair(tmp_path, metal_name, width, space, run))
    report(result)
    assert result.passed
    (rule,) = [rule for rule in result.rules if (rule.metal, rule.name) == (metal_name, name)]
    if least is None:
        assert rule.least_um is None
    else:
        assert rule.least_um == pytest.approx(least, abs=1e-6)


def test_wide_metal_built_block_passes(block):
    result = metal.check(block, "dickson2")
    report(result)
    assert result.passed
    assert len(result.lines) == len(metal.RULES)
    assert "TopMetal2 TM2.bR: no TopMetal2 shapes" in result.lines


def test_wide_metal_missing_rule_fails(kit, tmp_path):
    drop_rule(kit, "Mn_f_cr")
    result = metal.check(cases.metal_pair(tmp_path, "Metal1", 0.31, 0.22, 2.0))
    report(result)
    assert not result.passed and "no value in um for Mn.f_cr" in result.failures[0]


# Guard rings

def test_closed_ring_passes(tmp_path):
    result = guard.check(cases.guarded(tmp_path, "closed"))
    report(result)
    assert result.passed
    assert result.lines == ["the MOS at (0.00, 0.00) um: 1 gates, ring at (-1.50, -1.50) um on VSS with 4 contacts, "
                            "1.000 um from the Activ"]


@pytest.mark.parametrize("gaps", [(1.0, 2.0, 3.0, 2.5), (3.0, 2.5, 1.2, 2.0)])
def test_ring_space_against_hand_calculation(tmp_path, gaps):
    # The nearest side of the ring sets the space, whichever side it is
    result = guard.check(cases.guarded(tmp_path, "offset", gaps=gaps))
    report(result)
    assert result.passed
    (space,) = result.spaces.values()
    assert space == pytest.approx(min(gaps), abs=1e-6)


@pytest.mark.parametrize("name, options, problem", [
    ("cut", {"cut": "right"}, "no closed ring of Activ, pSD and Metal1 encloses it"),
    ("cut_top", {"cut": "top"}, "no closed ring of Activ, pSD and Metal1 encloses it"),
    ("nsd", {"implant": None}, "no closed ring of Activ, pSD and Metal1 encloses it"),
    ("metal2", {"metal": "Metal2"}, "no closed ring of Activ, pSD and Metal1 encloses it"),
    ("bare", {"contacts": False}, "its Activ is not contacted to its Metal1"),
    ("n1", {"net": "n1"}, "it is on n1, expected VSS"),
])
def test_broken_ring_fails(tmp_path, name, options, problem):
    result = guard.check(cases.guarded(tmp_path, name, **options))
    report(result)
    assert not result.passed
    assert any(failure.startswith("the MOS at (0.00, 0.00) um") and failure.endswith(problem)
               for failure in result.failures)


def test_device_without_ring_fails(tmp_path):
    result = guard.check(cases.unguarded(tmp_path))
    report(result)
    assert result.failures == ["the MOS at (0.00, 0.00) um: no closed ring of Activ, pSD and Metal1 encloses it"]


def test_ring_tied_only_through_the_substrate_fails(tmp_path):
    result = guard.check(cases.substrate_only(tmp_path))
    report(result)
    assert result.failures == ["the MOS at (0.00, 0.00) um: its guard ring at (-1.50, -1.50) um: "
                               "it is on an unlabelled net, expected VSS"]


@pytest.mark.parametrize("contacted, passed", [("inner", True), ("outer", False)])
def test_innermost_ring_is_judged(tmp_path, contacted, passed):
    result = guard.check(cases.nested(tmp_path, contacted))
    report(result)
    assert result.passed is passed
    assert result.spaces["the MOS at (0.00, 0.00) um"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("other", ["pplus", "nwell"])
def test_only_nplus_gates_are_devices(tmp_path, other):
    """A guarded nmos and, 10 um to its right, a gate across p+ Activ or across Activ in an n-well."""
    drawing = cases.Drawing()
    cases.mos(drawing)
    cases.ring(drawing, (1.0, 1.0, 1.0, 1.0))
    drawing.box("Activ", 10.0, 0.0, 12.0, 4.0)
    drawing.box("GatPoly", 10.9, -0.3, 11.1, 4.3)
    if other == "pplus":
        drawing.box("pSD", 9.9, -0.1, 12.1, 4.1)
    else:
        drawing.box("NWell", 9.0, -1.0, 13.0, 5.0)
    result = guard.check(drawing.write(tmp_path / f"guard_{other}.gds"))
    report(result)
    print(f"devices found: {', '.join(str(device) for device in result.devices)}")
    assert [str(device) for device in result.devices] == ["the MOS at (0.00, 0.00) um"]
    assert result.passed


def test_built_block_names_every_device(block):
    result = guard.check(block, DESIGN)
    report(result)
    assert result.passed
    assert [device.name for device in result.devices] == [element.name for element in load(DESIGN).mosfets()]
    assert all(" on VSS with " in line for line in result.lines)


def test_isolated_diodes_have_rings_on_their_anodes(tmp_path):
    table = tomllib.loads(SHUNT_N1.read_text())
    table["diode"]["bodies"] = ["VSS", "anode", "anode", "anode"]
    design = tmp_path / "isolated.toml"
    design.write_text(toml_text(table))
    result = guard.check(build(tmp_path, design), design)
    report(result)
    assert result.passed
    rings = {device.name: device.body for device in result.devices}
    assert rings == {"D1": "VSS", "D2": "n1", "D3": "n2", "D4": "n3", "ML1": "VSS"}


def test_missing_ring_in_the_generator_fails(tmp_path):
    """The deliberate test bug of tests/faults/guard_ring_d2.patch, applied to a copy of the project."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "allstagesizer", copy / "allstagesizer", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "designs", copy / "designs")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "guard_ring_d2.patch")], cwd=copy,
                             capture_output=True, text=True)
    print(applied.stdout + applied.stderr)
    assert applied.returncode == 0

    gds = build(tmp_path, copy / "designs" / "dickson2.toml", copy)

    result = guard.check(gds, DESIGN)
    report(result)
    assert [failure.split(":")[0] for failure in result.failures] == ["D2 at (52.89, 34.42) um"]
    assert "no closed ring" in result.failures[0]


# Inputs that cannot be read

CHECKS = {
    "guard": lambda gds: guard.check(gds),
    "latchup": lambda gds: latchup.check(gds),
    "metal": lambda gds: metal.check(gds),
}


@pytest.mark.parametrize("check", CHECKS)
def test_missing_gds_fails(tmp_path, check):
    result = CHECKS[check](tmp_path / "absent.gds")
    report(result)
    assert result.failures == [f"{tmp_path / 'absent.gds'}: no such GDS file"]


@pytest.mark.parametrize("check", CHECKS)
def test_garbled_gds_fails(tmp_path, check):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = CHECKS[check](garbled)
    report(result)
    assert not result.passed and "the GDS cannot be read" in result.failures[0]


@pytest.mark.parametrize("check, dropped", [("guard", "Metal3.drawing"), ("latchup", "nBuLay.drawing"),
                                            ("metal", "TopMetal2.drawing")])
def test_layer_missing_from_the_kit_table_fails(kit, tmp_path, block, check, dropped):
    drop_layer(kit, dropped)
    result = CHECKS[check](block)
    report(result)
    assert not result.passed and f"has no {dropped}" in result.failures[0]


def test_top_cell_of_another_design_fails(block, tmp_path):
    other = tmp_path / "other.toml"
    other.write_text(DESIGN.read_text().replace('name = "dickson2"', 'name = "other"'))
    result = guard.check(block, other)
    report(result)
    assert result.failures == [f"{block}: the top cells are dickson2, not the design's other alone"]


def test_garbled_design_fails(block, tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(DESIGN.read_text().replace("stages = 2", "stages = ["))
    result = guard.check(block, garbled)
    report(result)
    assert not result.passed and str(garbled) in result.failures[0]


def test_command_line(block, tmp_path):
    command = [sys.executable, "-m", "allstagesizer.rules.check", str(DESIGN)]
    passed = subprocess.run([*command, str(block)], cwd=ROOT, capture_output=True, text=True)
    print(passed.stdout + passed.stderr)
    assert passed.returncode == 0
    assert passed.stdout.count("\n  passed\n") == 3
    assert passed.stdout.splitlines()[-1] == "dickson2: every own layout check passed"

    failed = subprocess.run([*command, str(tmp_path / "absent.gds")], cwd=ROOT, capture_output=True, text=True)
    print(failed.stdout + failed.stderr)
    assert failed.returncode == 1
    assert failed.stdout.count("no such GDS file") == 3

    garbled = tmp_path / "garbled.toml"
    garbled.write_text(DESIGN.read_text().replace("stages = 2", "stages = ["))
    refused = subprocess.run([sys.executable, "-m", "allstagesizer.rules.check", str(garbled), str(block)],
                             cwd=ROOT, capture_output=True, text=True)
    print(refused.stdout + refused.stderr)
    assert refused.returncode == 1 and "FAIL" in refused.stdout
