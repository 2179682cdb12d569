# Design file and schematic writer

import copy
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from allstagesizer import SizeError, load
from allstagesizer.cli import main
from allstagesizer.rectifier import from_table
from scripts import load_script

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dickson2.toml"
CASES = ROOT / "tests" / "cases"
# The first sizes, whose figures the hand calculation gives; the committed design moves with the sizer
FIRST = CASES / "dickson2_first.toml"


@pytest.fixture
def table():
    return tomllib.loads(FIRST.read_text())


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


def edited(table, changes):
    for path, value in changes:
        table = changed(table, path, value)
    return table


def test_design_loads():
    rectifier = load(FIRST)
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
    (("diode", "finger_width_um"), float("-inf"), "finger_width_um must be a finite number"),
    (("diode", "length_um"), 10 ** 400, "length_um is too large"),
    (("limiter", "upper"), None, "the table \\[limiter.upper\\] is missing"),
    (("name",), 5, "name must be a string"),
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


# Limits with a value just inside, which is taken, and one just past, which is refused with the words.
# A grid check allows a millionth of a step for rounding, so a value off by half that is on the grid
# and one off by twice that is not.
def mosfet_edges(part):
    where = ".".join(part)
    return [
        (f"{where} finger width 0.3 um", [(part + ("finger_width_um",), 0.3)],
         [(part + ("finger_width_um",), 0.29)], "finger width 0.29 um is under 0.3 um"),
        (f"{where} finger width 10 nm grid", [(part + ("finger_width_um",), 0.31)],
         [(part + ("finger_width_um",), 0.305)], "finger width 0.305 um is off the 10 nm grid"),
        (f"{where} finger width grid rounding", [(part + ("finger_width_um",), 0.31 + 0.5e-8)],
         [(part + ("finger_width_um",), 0.31 + 2e-8)], "off the 10 nm grid"),
        (f"{where} length 0.13 um", [(part + ("length_um",), 0.13)],
         [(part + ("length_um",), 0.125)], "length 0.125 um is under 0.13 um"),
        (f"{where} length 5 nm grid", [(part + ("length_um",), 0.135)],
         [(part + ("length_um",), 0.1325)], "length 0.1325 um is off the 5 nm grid"),
        (f"{where} length grid rounding", [(part + ("length_um",), 0.135 + 2.5e-9)],
         [(part + ("length_um",), 0.135 + 1e-8)], "off the 5 nm grid"),
        (f"{where} one finger", [(part + ("fingers",), 1)],
         [(part + ("fingers",), 0)], "fingers must be a whole number of 1 or more, not 0"),
        (f"{where} 100 fingers", [(part + ("fingers",), 100)],
         [(part + ("fingers",), 101)], "101 fingers is more than the PCell's 100"),
    ]


def capacitor_edges(part):
    edges = []
    for key, word in (("width_um", "width"), ("length_um", "length")):
        edges += [
            (f"{part} {word} 1.14 um", [((part, key), 1.14)],
             [((part, key), 1.135)], f"{word} 1.135 um is under the MIM minimum of 1.14 um"),
            (f"{part} {word} 5 nm grid", [((part, key), 1.145)],
             [((part, key), 1.1425)], f"{word} 1.1425 um is off the 5 nm grid"),
            (f"{part} {word} grid rounding", [((part, key), 1.145 + 2.5e-9)],
             [((part, key), 1.145 + 1e-8)], "off the 5 nm grid"),
        ]

    # A square unit of 72.975 um holds 7.9997 pF and one of 72.98 um holds 8.0008 pF
    edges += [
        (f"{part} 8 pF unit", [((part, "width_um"), 72.975), ((part, "length_um"), 72.975)],
         [((part, "width_um"), 72.98), ((part, "length_um"), 72.98)], "8.001 pF is above the PCell's 8 pF"),
        (f"{part} one unit", [((part, "units"), 1)],
         [((part, "units"), 0)], "units must be a whole number from 1 to 100, not 0"),
        (f"{part} 100 units", [((part, "units"), 100)],
         [((part, "units"), 101)], "units must be a whole number from 1 to 100, not 101"),
    ]
    return edges


def resistor_edges(part):
    edges, where = [], f"limiter.{part}"
    for key, word in (("width_um", "width"), ("length_um", "length")):
        edges += [
            (f"{where} {word} 0.5 um", [(("limiter", part, key), 0.5)],
             [(("limiter", part, key), 0.495)], f"{word} 0.495 um is under the rppd minimum of 0.5 um"),
            (f"{where} {word} 5 nm grid", [(("limiter", part, key), 0.505)],
             [(("limiter", part, key), 0.5025)], f"{word} 0.5025 um is off the 5 nm grid"),
            (f"{where} {word} grid rounding", [(("limiter", part, key), 0.505 + 2.5e-9)],
             [(("limiter", part, key), 0.505 + 1e-8)], "off the 5 nm grid"),
        ]
    edges += [
        (f"{where} no bends", [(("limiter", part, "bends"), 0)],
         [(("limiter", part, "bends"), -1)], "bends must be a whole number from 0 to 100, not -1"),
        (f"{where} 100 bends", [(("limiter", part, "bends"), 100)],
         [(("limiter", part, "bends"), 101)], "bends must be a whole number from 0 to 100, not 101"),
    ]
    return edges


def shown(changes):
    return ", ".join(f"{'.'.join(path)} = {value!r}" for path, value in changes)


STACK = [(("limiter", "form"), "stack"), (("limiter", "upper"), None), (("limiter", "lower"), None)]
NO_BODIES = [(("diode", "bodies"), None)]

# The driven shunt at n1 with its sense stage and inverter
DRIVE = {
    "sense": {"finger_width_um": 1.0, "length_um": 1.0, "fingers": 1},
    "sense_load": {"width_um": 0.5, "length_um": 60.0, "bends": 0},
    "inverter": {"finger_width_um": 2.0, "length_um": 0.5, "fingers": 1},
    "inverter_load": {"width_um": 0.5, "length_um": 50.0, "bends": 2},
}
DRIVEN = [(("limiter", "form"), "driven_n1"), *((("limiter", key), dict(value)) for key, value in DRIVE.items())]


def driven_edges(edges):
    return [(f"driven {limit}", DRIVEN + inside, DRIVEN + past, words) for limit, inside, past, words in edges]

EDGES = [
    *mosfet_edges(("diode",)),
    *mosfet_edges(("limiter", "device")),
    *capacitor_edges("stage_capacitor"),
    *capacitor_edges("storage_capacitor"),
    *capacitor_edges("output_capacitor"),
    *resistor_edges("upper"),
    *resistor_edges("lower"),
    *driven_edges(mosfet_edges(("limiter", "sense"))),
    *driven_edges(mosfet_edges(("limiter", "inverter"))),
    *driven_edges(resistor_edges("sense_load")),
    *driven_edges(resistor_edges("inverter_load")),
    ("one stage", NO_BODIES + [(("stages",), 1)],
     NO_BODIES + [(("stages",), 0)], "stages must be a whole number from 1 to 6, not 0"),
    ("six stages", NO_BODIES + [(("stages",), 6)],
     NO_BODIES + [(("stages",), 7)], "stages must be a whole number from 1 to 6, not 7"),
    ("six bodies for three stages", [(("stages",), 3), (("diode", "bodies"), ["VSS"] * 6)],
     [(("stages",), 3), (("diode", "bodies"), ["VSS"] * 5)], "bodies must list 6 entries"),
    ("no seventh body for three stages", [(("stages",), 3), (("diode", "bodies"), ["anode"] * 6)],
     [(("stages",), 3), (("diode", "bodies"), ["anode"] * 7)], "bodies must list 6 entries"),
    ("stack of one", STACK + [(("limiter", "count"), 1)],
     STACK + [(("limiter", "count"), 0)], "the stack form needs a count of 1 to 4, not 0"),
    ("stack of four", STACK + [(("limiter", "count"), 4)],
     STACK + [(("limiter", "count"), 5)], "the stack form needs a count of 1 to 4, not 5"),
    ("name of one letter", [(("name",), "d")],
     [(("name",), "")], "name '' is not a plain cell name"),
    ("name with a leading digit", [(("name",), "_2dickson")],
     [(("name",), "2dickson")], "name '2dickson' is not a plain cell name"),
    ("name of letters, digits and _", [(("name",), "Dickson_2")],
     [(("name",), "Dickson-2")], "name 'Dickson-2' is not a plain cell name"),
    ("name in ASCII", [(("name",), "dickson")],
     [(("name",), "dicksön")], "name 'dicksön' is not a plain cell name"),
]


@pytest.mark.parametrize("inside", [pytest.param(inside, id=limit) for limit, inside, _, _ in EDGES])
def test_limit_just_inside_is_taken(table, inside):
    from_table(edited(table, inside))
    print(f"taken: {shown(inside)}")


@pytest.mark.parametrize("past, words", [pytest.param(past, words, id=limit) for limit, _, past, words in EDGES])
def test_limit_just_past_is_refused(table, past, words):
    with pytest.raises(SizeError, match=re.escape(words)) as refusal:
        from_table(edited(table, past))
    print(f"refused: {refusal.value}")


def test_bad_input_writes_no_file(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text(re.sub(r"finger_width_um = [0-9.]+", "finger_width_um = 0.25", FIRST.read_text(), count=1))
    assert main(["build", str(broken), "--cells", str(tmp_path / "cells")]) == 2
    assert not (tmp_path / "cells").exists()


def test_garbled_design_is_refused(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("name = \n[diode")
    with pytest.raises(SizeError):
        load(garbled)
    with pytest.raises(SizeError, match="no such design file"):
        load(tmp_path / "absent.toml")


# Case files that build refuses, each with the words of its one line on stderr
REFUSED = {
    "design_inf_diode.toml": "diode: finger_width_um must be a finite number, not inf",
    "design_nan_diode.toml": "diode: length_um must be a finite number, not nan",
    "design_inf_stage_capacitor.toml": "stage_capacitor: width_um must be a finite number, not inf",
    "design_nan_stage_capacitor.toml": "stage_capacitor: length_um must be a finite number, not nan",
    "design_inf_storage_capacitor.toml": "storage_capacitor: length_um must be a finite number, not inf",
    "design_nan_storage_capacitor.toml": "storage_capacitor: width_um must be a finite number, not nan",
    "design_inf_output_capacitor.toml": "output_capacitor: width_um must be a finite number, not inf",
    "design_nan_output_capacitor.toml": "output_capacitor: length_um must be a finite number, not nan",
    "design_inf_limiter_device.toml": "limiter.device: length_um must be a finite number, not inf",
    "design_nan_limiter_device.toml": "limiter.device: finger_width_um must be a finite number, not nan",
    "design_inf_limiter_upper.toml": "limiter.upper: length_um must be a finite number, not inf",
    "design_nan_limiter_upper.toml": "limiter.upper: width_um must be a finite number, not nan",
    "design_inf_limiter_lower.toml": "limiter.lower: width_um must be a finite number, not inf",
    "design_nan_limiter_lower.toml": "limiter.lower: length_um must be a finite number, not nan",
    "design_huge_width.toml": "diode: finger width 1e+308 um is off the 10 nm grid",
    "design_long_integer.toml": "diode: length_um is too large to be a size",
    "design_many_digits.toml": "a number has too many digits",
    "design_table_for_size.toml": "diode: finger_width_um must be a number, not {'um': 25.0}",
    "design_many_units.toml": "output_capacitor: units must be a whole number from 1 to 100, not 100000000",
    "design_deep_list.toml": "lists or tables are nested too deep",
    "design_name_number.toml": "name must be a string, not 5",
    "design_name_path.toml": "name '../dickson2' is not a plain cell name",
    "design_name_accent.toml": "name 'dicksön' is not a plain cell name",
    "design_kit_number.toml": "unknown kit 5",
    "design_stages_true.toml": "stages must be a whole number from 1 to 6, not True",
    "design_many_stages.toml": "stages must be a whole number from 1 to 6, not 1000000000000",
    "design_limiter_foreign.toml": "limiter: the table holds count (not a key of the shunt_vout form)",
    "design_latin1.toml": "line 1 holds the byte 0xE9, which is not UTF-8",
}


def files(place):
    if not place.exists():
        return None
    if place.is_file():
        return place.read_bytes()
    return {path.relative_to(place): path.read_bytes() for path in place.rglob("*") if path.is_file()}


def refused_build(capsys, design, tmp_path):
    """The one line of stderr of a build that must fail and leave the folders as they were."""
    cells, benches = tmp_path / "cells", tmp_path / "benches"
    if not benches.exists():
        (benches / "dickson2").mkdir(parents=True)
        (benches / "dickson2" / "start.sp").write_text("* measured\n")
    before = files(cells), files(benches)
    code = main(["build", str(design), "--cells", str(cells), "--benches", str(benches)])
    output = capsys.readouterr()
    lines = output.err.splitlines()
    with capsys.disabled():
        print(f"{design.name}: {' | '.join(lines)}")
    assert code == 2
    assert len(lines) == 1, output.err
    assert output.out == ""
    assert (files(cells), files(benches)) == before
    return lines[0]


def test_every_case_file_is_listed():
    found = sorted(path.name for path in CASES.glob("design_*.toml"))
    assert found == sorted(REFUSED)


def test_case_files_are_generated():
    module = load_script(CASES / "design_cases.py", "design_cases")
    for name, data in module.case_files().items():
        assert (CASES / name).read_bytes() == data, f"{name} differs from tests/cases/design_cases.py"


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refused_case_file(capsys, tmp_path, name):
    design = CASES / name
    line = refused_build(capsys, design, tmp_path)
    assert line.startswith(f"allstagesizer: {design}: ") and line.count(str(design)) == 1
    assert REFUSED[name] in line


@pytest.mark.parametrize("make, words", [
    (lambda path: path.mkdir(), "is a folder, not a design file"),
    (lambda path: None, "no such design file"),
    (lambda path: path.write_text("name = \n[diode"), "Invalid value"),
])
def test_refused_design_path(capsys, tmp_path, make, words):
    design = tmp_path / "dickson2.toml"
    make(design)
    line = refused_build(capsys, design, tmp_path)
    assert line.startswith(f"allstagesizer: {design}: ") and words in line


def test_unreadable_design_path(capsys, tmp_path):
    (tmp_path / "plain").write_text("")
    design = tmp_path / "plain" / "dickson2.toml"
    line = refused_build(capsys, design, tmp_path)
    assert line == f"allstagesizer: {design}: cannot be read (Not a directory)"
    design = tmp_path / ("d" * 300 + ".toml")
    line = refused_build(capsys, design, tmp_path)
    assert line == f"allstagesizer: {design}: cannot be read (File name too long)"


@pytest.mark.parametrize("taken", ["cells", "benches", "cells/dickson2.spice", "benches/dickson2/rect.sp"])
def test_taken_place_is_refused(capsys, tmp_path, taken):
    place = tmp_path / taken
    if place.suffix:
        place.mkdir(parents=True)
    else:
        place.write_text("")
    words = "is a folder" if place.suffix else "is not a folder"
    line = refused_build(capsys, DESIGN, tmp_path)
    assert line == f"allstagesizer: {place} {words}"


def test_refused_case_without_traceback(tmp_path):
    design = "tests/cases/design_inf_diode.toml"
    command = [sys.executable, "-m", "allstagesizer", "build", design,
               "--cells", str(tmp_path / "cells"), "--benches", str(tmp_path / "benches")]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"exit {run.returncode}: {run.stderr.strip()}")
    assert run.returncode == 2
    assert "Traceback" not in run.stderr
    assert run.stderr == f"allstagesizer: {design}: diode: finger_width_um must be a finite number, not inf\n"
    assert list(tmp_path.iterdir()) == []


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
    rectifier = load(FIRST)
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


def test_driven_shunt_at_n1(table):
    rectifier = from_table(edited(table, DRIVEN))
    limiter = {element.name: element.nets for element in rectifier.elements() if element.role == "limiter"}
    print(limiter)
    assert limiter == {
        "RU": ("VOUT", "ls", "VSS"), "RL": ("ls", "VSS", "VSS"), "RA": ("n2", "la", "VSS"), "RB": ("n2", "lg", "VSS"),
        "ML1": ("n1", "lg", "VSS", "VSS"), "ML2": ("la", "ls", "VSS", "VSS"), "ML3": ("lg", "la", "VSS", "VSS")}
    assert rectifier.inner_nodes == ["n1", "n2", "n3", "lg", "ls", "la"]
    assert rectifier.start_names() == ["vp", "vout", "n1", "n2", "n3", "lg", "ls", "la"]
    rows = rectifier.start_rows()
    assert all(len(row) == 8 for row in rows)
    assert [row[5:] for row in rows[:1]] == [[0.0, pytest.approx(rectifier.limiter.ratio * rows[0][1]), rows[0][3]]]
    text = rectifier.schematic_text()
    assert "XML2 la ls VSS VSS sg13_lv_nmos w=1u l=1u ng=1 rfmode=0" in text
    assert "XML3 lg la VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 rfmode=0" in text
    assert "XRB n2 lg VSS rppd w=0.5u l=50u b=2" in text
    assert "driven_n1 limiter" in text.splitlines()[0]

    # The design file reads back equal, and the bench peaks every new device
    assert from_table(tomllib.loads(rectifier.design_text())) == rectifier
    _, peaks = rectifier.peaks()
    assert [name for name, _ in peaks][-3:] == ["ml1", "ml2", "ml3"]

    # Its runs start from the limiter's nodes too, search from a steeper slope near the target and take a longer lead
    # at +3 dBm into 10 kOhm alone
    bench = rectifier.bench_text()
    assert (".ic v(vout)={ic_vout} v(xdut.n1)={ic_n1} v(xdut.n2)={ic_n2} v(xdut.n3)={ic_n3} v(xdut.lg)={ic_lg} "
            "v(xdut.ls)={ic_ls} v(xdut.la)={ic_la}\n") in bench
    assert "set restart_nodes = ( vout xdut.n1 xdut.n2 xdut.n3 xdut.lg xdut.ls xdut.la )" in bench
    assert bench.index(".param slope_near=20\n") > bench.index(".include ../rect.sp")
    assert ".param lead_tau={abs(pin_dbm - (3)) < 0.01 && abs(rload/10000 - 1) < 0.001 ? 3 : 1}\n" in bench
    assert ".param slope_near" not in from_table(table).bench_text()
    assert ".param lead_tau" not in from_table(table).bench_text()
    assert dict(peaks)["ml3"]["vds"] == "vecmax(abs(p_lg))"


def test_driven_shunt_in_one_stage_is_fed_from_vout(table):
    one = edited(table, DRIVEN + [(("stages",), 1), (("diode", "bodies"), None)])
    rectifier = from_table(one)
    loads = {element.name: element.nets for element in rectifier.elements() if element.name in ("RA", "RB")}
    assert loads == {"RA": ("VOUT", "la", "VSS"), "RB": ("VOUT", "lg", "VSS")}


@pytest.mark.parametrize("key", list(DRIVE))
def test_driven_shunt_needs_every_part(table, key):
    with pytest.raises(SizeError, match=re.escape(f"[limiter.{key}] is missing")) as refusal:
        from_table(edited(table, DRIVEN + [(("limiter", key), None)]))
    print(f"refused: {refusal.value}")


@pytest.mark.parametrize("key", ["sense", "inverter_load"])
def test_shunt_refuses_the_driven_keys(table, key):
    shunt = changed(table, ("limiter", "form"), "shunt_n1")
    shunt["limiter"][key] = dict(DRIVE[key])
    with pytest.raises(SizeError, match=re.escape(f"{key} (not a key of the shunt_n1 form)")):
        from_table(shunt)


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
    diode = load(FIRST).diode
    assert diode.activ_length_um == pytest.approx(2.34, abs=1e-9)
    assert well.length_um >= 2.34 + 2 * 1.05
    assert well.width_um >= 25.0 + 2 * 1.05


def test_capacitance_estimate_against_hand_figure():
    # 36 um square: 1296 um2 at 1.5 fF/um2 plus 144 um of edge at 0.04 fF/um
    assert load(FIRST).stage_capacitor.farad == pytest.approx(1.94976e-12, rel=1e-6)


def test_output_resistance_against_hand_figure():
    # Two stages of 1/(2.45 GHz * 1.94976 pF) = 209.3 Ohm and two 100 um diodes of 645 Ohm
    assert load(FIRST).output_resistance_ohm == pytest.approx(2 * (209.33 + 2 * 645), rel=1e-4)


def test_divider_ratio_against_hand_figure():
    # 260 ohm/sq over 0.5 um, three segments of 50 um and two bends of 0.727 um, heads of 70 ohm each
    upper = load(FIRST).limiter.upper
    assert upper.ohm == pytest.approx(260 * (150 + 2 * (2 / 1.85 * 0.506 + 0.18)) / 0.5 + 140, rel=1e-6)
