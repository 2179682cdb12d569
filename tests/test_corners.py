# Corner runs of the rect bench

import csv
import re
from pathlib import Path

import pytest

from scripts import load_script

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dickson2.toml"
CORNERS = load_script(ROOT / "benches" / "corners.py", "corners")


def test_conditions_of_the_specification():
    from allstagesizer.sizing import load_specification

    found = CORNERS.conditions(load_specification(ROOT / "signoff" / "dickson2.limits.toml"))
    print(found)
    assert found == [(0, 10e3), (-10, 100e3), (3, 10e3), (3, 100e3)]


@pytest.mark.parametrize("case, words", [
    ("missing cell", "no file at"),
    ("missing start", "no file at"),
    ("unknown corner", "unknown corner 'nokit'"),
    ("missing design", "absent.toml"),
    ("no workers", "--workers must be 1 or more"),
])
def test_bad_input_fails(tmp_path, capsys, case, words):
    arguments = [str(DESIGN), "--folder", str(tmp_path / "run"), "--points", "tt:0:10e3"]
    if case == "missing cell":
        arguments += ["--cell", str(tmp_path / "absent.spice")]
    elif case == "missing start":
        arguments += ["--start", str(tmp_path / "absent.sp")]
    elif case == "unknown corner":
        arguments[-1] = "nokit:0:10e3"
    elif case == "missing design":
        arguments[0] = str(tmp_path / "absent.toml")
    else:
        arguments += ["--workers", "0"]
    code = CORNERS.main(arguments)
    error = capsys.readouterr().err.strip()
    print(f"{case}: exit {code}, {error}")
    assert code == 1 and words in error and "Traceback" not in error


def test_garbled_point_exits_2(capsys):
    with pytest.raises(SystemExit) as exit_:
        CORNERS.main([str(DESIGN), "--points", "tt:0"])
    assert exit_.value.code == 2


def test_peaks_and_amplitude_against_a_second_measure(tmp_path):
    # RFIN amplitude against the fundamental of v(rfin), and D4's source-to-body peak against the top of VOUT
    folder = tmp_path / "run"
    assert CORNERS.main([str(DESIGN), "--folder", str(folder), "--points", "tt:0:10e3"]) == 0
    with (folder / "corners.csv").open() as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 1
    row = rows[0]
    log = next((folder / "tt_+0dbm_10000").glob("rect_*.log")).read_text()
    fundamental = re.search(r"Fourier analysis for v\(rfin\):.*?\n\s*1\s+\S+\s+(\S+)", log, re.DOTALL)
    top = float(row["vout_v"]) + float(row["ripple_mv"]) / 2e3
    d4_vsb = float(re.search(r"^d4\.vsb_peak_v = (\S+)", log, re.MULTILINE).group(1))
    print(f"RFIN {row['vp_v']} V against fundamental {fundamental.group(1)} V; "
          f"D4 Vsb {d4_vsb:.4f} V against Vout plus half the ripple {top:.4f} V")
    assert float(row["vp_v"]) == pytest.approx(float(fundamental.group(1)), rel=0.01)
    assert d4_vsb == pytest.approx(top, abs=5e-3)
    assert float(row["vsb_peak_v"]) >= d4_vsb


def test_crossings_file():
    corners = CORNERS.read_corners(ROOT / "studies" / "crossings" / "corners.toml")
    print(corners)
    assert {name: (corner["process"], corner["temp"], corner["res"], corner["cap"])
            for name, corner in corners.items()} == {
        "ss_cold": ("ss", -40, "wcs", "wcs"), "ff_hot": ("ff", 125, "bcs", "bcs"),
        "ff_wcs": ("ff", 27, "wcs", "wcs"), "ss_bcs": ("ss", 27, "bcs", "bcs")}


@pytest.mark.parametrize("text, words", [
    (None, "not a readable corner file"),
    ("", "no [[corner]] table"),
    ('[[corner]]\nname = "a"\nprocess = "ss"\n', "a process and a temp"),
    ('[[corner]]\nname = "a"\nprocess = "ss"\ntemp = 0\n[[corner]]\nname = "a"\nprocess = "ff"\ntemp = 0\n',
     "a name of its own"),
    ("[[corner]\n", "not a readable corner file"),
])
def test_bad_corner_file_fails(tmp_path, capsys, text, words):
    path = tmp_path / "corners.toml"
    if text is not None:
        path.write_text(text)
    code = CORNERS.main([str(DESIGN), "--corners", str(path), "--folder", str(tmp_path / "run")])
    error = capsys.readouterr().err.strip()
    print(error)
    assert code == 1 and words in error


def test_point_off_the_corner_file_fails(tmp_path, capsys):
    code = CORNERS.main([str(DESIGN), "--corners", str(ROOT / "studies" / "crossings" / "corners.toml"),
                         "--points", "tt:0:10e3", "--folder", str(tmp_path / "run")])
    error = capsys.readouterr().err.strip()
    print(error)
    assert code == 1 and "unknown corner 'tt'" in error


def test_garbled_ngspice_line_fails(tmp_path, capsys, monkeypatch):
    from allstagesizer import sizing
    from allstagesizer.spice import Run

    def garbled(decks, workers, kit):
        return [Run(deck, "pce_pct = 19.5\nvout_v = 1.4O\n") for deck in decks]

    monkeypatch.setattr(sizing, "run_decks", garbled)
    code = CORNERS.main([str(DESIGN), "--corners", str(ROOT / "studies" / "crossings" / "corners.toml"),
                         "--points", "ss_cold:0:10e3", "--folder", str(tmp_path / "run")])
    error = capsys.readouterr().err.strip()
    print(error)
    assert code == 1 and "vout_v = '1.4O' is not a number" in error


@pytest.mark.parametrize("given", [True, False], ids=["folder given", "default folder"])
def test_points_run_in_their_folder(tmp_path, capsys, monkeypatch, given):
    # The runs go under --folder, or under build/corners/NAME of the project without it, as the Monte Carlo's
    folders = []
    monkeypatch.setattr(CORNERS, "run_points", lambda rectifier, folder, *rest: folders.append(folder) or {})
    monkeypatch.setattr(CORNERS, "ROOT", tmp_path / "project")
    folder = tmp_path / "run" if given else tmp_path / "project" / "build" / "corners" / "dickson2"
    arguments = [str(DESIGN), "--limits", str(ROOT / "signoff" / "dickson2.limits.toml"), "--points", "tt:0:10e3"]
    code = CORNERS.main(arguments + (["--folder", str(folder)] if given else []))
    print(capsys.readouterr().out, folders)
    assert code == 0 and folders == [folder] and (folder / "corners.csv").is_file()
