# Mismatch samples of the rect bench

import csv
import importlib.util
from pathlib import Path

import pytest

from allstagesizer.spice import Run

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dickson2.toml"
LIMITS = ROOT / "signoff" / "dickson2.limits.toml"


def load_script():
    spec = importlib.util.spec_from_file_location("montecarlo", ROOT / "benches" / "montecarlo.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MONTECARLO = load_script()


def sample(number, pce):
    return {"sample": number, "seed": number, "pce_pct": pce, "vout_v": 1.4, "ripple_mv": 9.0,
            "pabs_error_pct": 0.1, "settle_error_pct": 0.01}


def write(path, rows):
    MONTECARLO.write_table(path, rows)
    return path


def test_mismatch_row_of_the_specification():
    row = MONTECARLO.mismatch_row(LIMITS)
    assert (row.name, row.limit, row.pin_dbm, row.rload, row.corner["temp"]) == ("pce_mc", 12.0, 0.0, 10e3, 27)


def test_statistics_against_hand_calculation():
    # Mean (18 + 20 + 22 + 11.5) / 4 = 17.875 %. Squared deviations 0.015625, 4.515625, 17.015625
    # and 40.640625 sum to 62.1875, so the deviation is sqrt(62.1875 / 3) = 4.5529 %.
    summary = MONTECARLO.summarise([sample(1, 18.0), sample(2, 20.0), sample(3, 22.0), sample(4, 11.5)], 12.0)
    print("\n".join(summary.lines()))
    assert summary.mean == pytest.approx(17.875, abs=1e-9)
    assert summary.deviation == pytest.approx(4.5529, abs=1e-4)
    assert (summary.worst["sample"], summary.below, summary.count) == (4, 1, 4)


@pytest.mark.parametrize("values, worst", [((19.0, 14.0), 2), ((14.0, 19.0), 1)])
def test_worst_sample_in_both_orders(values, worst):
    summary = MONTECARLO.summarise([sample(number, value) for number, value in enumerate(values, start=1)], 12.0)
    assert summary.worst["sample"] == worst and summary.worst["pce_pct"] == 14.0


@pytest.mark.parametrize("value, below", [(12.0, 0), (11.99, 1)])
def test_count_below_the_limit(value, below):
    assert MONTECARLO.summarise([sample(1, 19.0), sample(2, value)], 12.0).below == below


def test_table_round_trip(tmp_path, capsys):
    path = write(tmp_path / "samples.csv", [sample(1, 18.0), sample(2, 20.0)])
    assert MONTECARLO.main([str(DESIGN), "--table", str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "worst: 18.000 % (sample 1, seed 1)" in out and "mean: 19.000 %" in out


@pytest.mark.parametrize("case, words", [
    ("missing table", "no such table"),
    ("empty table", "the header is not"),
    ("header only", "no samples"),
    ("garbled line", "line 3 is garbled"),
    ("one sample", "too few for a standard deviation"),
    ("missing cell", "no file at"),
    ("missing design", "absent.toml"),
])
def test_bad_input_fails(tmp_path, capsys, case, words):
    table = tmp_path / "samples.csv"
    arguments = [str(DESIGN), "--table", str(table)]
    if case == "empty table":
        table.write_text("")
    elif case == "header only":
        table.write_text(",".join(MONTECARLO.COLUMNS) + "\n")
    elif case == "garbled line":
        write(table, [sample(1, 18.0), sample(2, 20.0)])
        table.write_text(table.read_text().replace("20.0", "twenty"))
    elif case == "one sample":
        write(table, [sample(1, 18.0)])
    elif case == "missing cell":
        arguments = [str(DESIGN), "--cell", str(tmp_path / "absent.spice"), "--folder", str(tmp_path / "run")]
    elif case == "missing design":
        arguments[0] = str(tmp_path / "absent.toml")
    code = MONTECARLO.main(arguments)
    error = capsys.readouterr().err.strip()
    print(f"{case}: exit {code}, {error}")
    assert code == 1 and words in error and "Traceback" not in error


def test_short_header_is_refused(tmp_path):
    table = tmp_path / "samples.csv"
    table.write_text("sample,seed,pce_pct\n1,1,18.0\n")
    with pytest.raises(MONTECARLO.MonteCarloError, match="the header is not"):
        MONTECARLO.read_table(table)


def test_garbled_ngspice_line_fails(tmp_path, capsys, monkeypatch):
    def fake_runs(decks, workers, kit, finished):
        for deck in decks:
            finished(deck.parent)
        return [Run(deck, "pce_pct = 19.5\nvout_v = 1.40\nripple_mv = nan\npabs_error_pct = 0.1\n"
                          "settle_error_pct = 0.01\n") for deck in decks]

    monkeypatch.setattr(MONTECARLO, "run_decks", fake_runs)
    code = MONTECARLO.main([str(DESIGN), "--cell", str(ROOT / "cells" / "dickson2.spice"), "--samples", "2",
                            "--folder", str(tmp_path / "run")])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert code == 1 and "ripple_mv = nan" in captured.err
    assert "2 of 2 samples run" in captured.out


def test_mismatch_body():
    body = MONTECARLO.BODY.read_text()
    text = MONTECARLO.mismatch_body(body, 27, 7)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch\n.temp 27\n.option seed=7\n" in text
    assert ".lib cornerCAP.lib cap_typ_mismatch" in text and ".lib cornerRES.lib res_typ_mismatch" in text
    with pytest.raises(MONTECARLO.SizerError, match="not once"):
        MONTECARLO.mismatch_body(body.replace(".lib cornerCAP.lib cap_typ\n", ""), 27, 7)


def test_two_samples_on_the_schematic(tmp_path, capsys):
    # Each seed draws its own mismatch, so two samples differ, and both stay near the schematic's tt figure
    table = tmp_path / "samples.csv"
    code = MONTECARLO.main([str(DESIGN), "--cell", str(ROOT / "cells" / "dickson2.spice"), "--samples", "2",
                            "--workers", "2", "--folder", str(tmp_path / "run"), "--csv", str(table)])
    print(capsys.readouterr().out)
    assert code == 0
    with table.open() as stream:
        values = [float(row["pce_pct"]) for row in csv.DictReader(stream)]
    print(f"PCE of seeds 1 and 2: {values}")
    assert values[0] != values[1]
    assert all(10 < value < 40 for value in values)
