# Mismatch samples of the rect bench

import csv
from pathlib import Path

import pytest

from allstagesizer.spice import Run
from scripts import load_script

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dickson2.toml"
LIMITS = ROOT / "signoff" / "dickson2.limits.toml"
MONTECARLO = load_script(ROOT / "benches" / "montecarlo.py", "montecarlo")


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


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_summary_refuses_a_pce_that_is_not_finite(value):
    with pytest.raises(MONTECARLO.MonteCarloError, match="no finite PCE") as refused:
        MONTECARLO.summarise([sample(1, 19.0), sample(2, value)], 12.0)
    print(f"PCE {value}: {refused.value}")


@pytest.mark.parametrize("column, text", [("pce_pct", "nan"), ("pce_pct", "inf"), ("vout_v", "nan"),
                                          ("settle_error_pct", "-inf")])
def test_table_with_a_figure_that_is_not_finite_fails(tmp_path, capsys, column, text):
    rows = [sample(1, 18.0), sample(2, 20.0)]
    rows[1][column] = text
    table = write(tmp_path / "samples.csv", rows)
    code = MONTECARLO.main([str(DESIGN), "--table", str(table)])
    error = capsys.readouterr().err.strip()
    print(f"{column} = {text}: exit {code}, {error}")
    assert code == 1 and f"line 3 has no finite {column}" in error


def test_table_without_the_first_figure_fails(tmp_path, capsys):
    table = tmp_path / "samples.csv"
    names = [name for name in MONTECARLO.COLUMNS if name != "pce_pct"]
    table.write_text(",".join(names) + "\n1,1,1.4,9.0,0.1,0.01\n2,2,1.4,9.0,0.1,0.01\n")
    code = MONTECARLO.main([str(DESIGN), "--table", str(table)])
    error = capsys.readouterr().err.strip()
    print(f"no pce_pct column: exit {code}, {error}")
    assert code == 1 and "(no pce_pct)" in error and "Traceback" not in error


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


@pytest.mark.parametrize("given, default", [([], "build/extracted/nokit_mc.spice"),
                                            (["--cell", "cells/dickson2.spice"], "benches/nokit_mc/start.sp")])
def test_default_netlist_and_start_are_the_blocks_own(tmp_path, capsys, given, default):
    # A block without an extracted netlist or a start table of its own is refused by those paths
    design = tmp_path / "nokit_mc.toml"
    design.write_text(DESIGN.read_text().replace('name = "dickson2"', 'name = "nokit_mc"', 1))
    arguments = [str(design), "--limits", str(ROOT / "signoff/dickson2.limits.toml"), "--folder", str(tmp_path / "run")]
    code = MONTECARLO.main(arguments + [str(ROOT / part) if part.endswith(".spice") else part for part in given])
    error = capsys.readouterr().err.strip()
    print(f"exit {code}, {error}")
    assert code == 1 and error == f"montecarlo: no file at {ROOT / default}"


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


def fake_samples(monkeypatch, figures):
    """Stand in for ngspice and the bench figures, and keep the seed that each deck's body sets."""
    seeds = {}

    def fake_runs(decks, workers, kit, finished):
        for deck in decks:
            body = (deck.parent / "body.sp").read_text()
            seeds[deck.parent.name] = int(body.split(".option seed=", 1)[1].split()[0])
            finished(deck.parent)
        return [Run(deck, "") for deck in decks]

    monkeypatch.setattr(MONTECARLO, "run_decks", fake_runs)
    monkeypatch.setattr(MONTECARLO, "bench_figures", lambda log, deck, devices: dict(figures))
    return seeds


@pytest.mark.parametrize("first, seeds", [(1, [1, 2, 3]), (7, [7, 8, 9])])
def test_seed_of_each_sample(tmp_path, capsys, monkeypatch, first, seeds):
    # Sample 1 runs seed SEED and each next sample one more, as signoff seeds its own samples from 1
    figures = {name: value for name, value in sample(0, 19.0).items() if name not in ("sample", "seed")}
    written = fake_samples(monkeypatch, figures)
    table = tmp_path / "samples.csv"
    code = MONTECARLO.main([str(DESIGN), "--cell", str(ROOT / "cells" / "dickson2.spice"), "--samples", "3",
                            "--seed", str(first), "--folder", str(tmp_path / "run"), "--csv", str(table)])
    out = capsys.readouterr().out
    assert f"seeds {seeds[0]} to {seeds[-1]}," in out
    with table.open() as stream:
        rows = [(int(row["sample"]), int(row["seed"])) for row in csv.DictReader(stream)]
    print(f"--seed {first}: decks {written}, table {rows}")
    assert code == 0
    assert written == {f"sample_{number:04d}": seed for number, seed in enumerate(seeds, start=1)}
    assert rows == list(enumerate(seeds, start=1))


@pytest.mark.parametrize("missing", [MONTECARLO.COLUMNS[2], MONTECARLO.COLUMNS[-1]])
def test_run_without_a_figure_fails(tmp_path, capsys, monkeypatch, missing):
    figures = {name: value for name, value in sample(0, 19.0).items() if name not in ("sample", "seed", missing)}
    fake_samples(monkeypatch, figures)
    code = MONTECARLO.main([str(DESIGN), "--cell", str(ROOT / "cells" / "dickson2.spice"), "--samples", "2",
                            "--folder", str(tmp_path / "run")])
    error = capsys.readouterr().err.strip()
    print(f"no {missing}: exit {code}, {error}")
    assert code == 1 and f"printed no {missing}" in error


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


@pytest.mark.parametrize("given", [True, False], ids=["folder given", "default folder"])
def test_samples_run_in_their_folder(tmp_path, capsys, monkeypatch, given):
    # A run writes its decks and table under --folder, or under build/montecarlo/NAME of the project
    # without it. The mutation draw of seed 20261226 turned the "or" of the folder into "and", which
    # every other case let through.
    figures = {name: value for name, value in sample(0, 19.0).items() if name not in ("sample", "seed")}
    decks = []
    monkeypatch.setattr(MONTECARLO, "run_decks", lambda found, workers, kit, finished: decks.extend(found) or [
        Run(deck, "") for deck in found])
    monkeypatch.setattr(MONTECARLO, "bench_figures", lambda log, deck, devices: dict(figures))
    monkeypatch.setattr(MONTECARLO, "ROOT", tmp_path / "project")
    folder = tmp_path / "run" if given else tmp_path / "project" / "build" / "montecarlo" / "dickson2"
    arguments = [str(DESIGN), "--cell", str(ROOT / "cells" / "dickson2.spice"), "--start",
                 str(ROOT / "benches" / "dickson2" / "start.sp"), "--limits", str(LIMITS), "--samples", "2"]
    code = MONTECARLO.main(arguments + (["--folder", str(folder)] if given else []))
    captured = capsys.readouterr()
    print(captured.out + captured.err, [str(deck.relative_to(tmp_path)) for deck in decks])
    assert code == 0
    assert [deck.parent for deck in decks] == [folder / "sample_0001", folder / "sample_0002"]
    assert (folder / "samples.csv").is_file()
