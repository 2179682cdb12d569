# Layout generator

import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from allstagesizer.layout import tech

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dickson2.toml"
PINS = {"RFIN", "VOUT", "VSS"}
INNER = {"n1", "n2", "n3", "lg"}


def build(tmp_path, design):
    """Run the layout build as make gds does, into tmp_path."""
    gds, lef = tmp_path / "block.gds", tmp_path / "block.lef"
    env = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "allstagesizer/layout/build.py"),
                             "-rd", f"design={design}", "-rd", f"gds={gds}", "-rd", f"lef={lef}"],
                            env=env, capture_output=True, text=True, check=False)
    print(result.stdout + result.stderr)
    return result, gds, lef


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
    assert all(re.match(r"(nmos|cmim|rppd)", name) for name in names)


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
