# RLoad sweeps

import hashlib
import math
import re
import subprocess
from pathlib import Path

import pytest

from allstagesizer import load
from allstagesizer.sizing import SizerError
from allstagesizer.spice import run_deck
from allstagesizer.trends import SETTLED_PCT, TRENDS, changed_files, read_table
from scripts import load_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SWEEP = load_script(ROOT / "benches" / "sweep.py", "sweep")
TABLES = {name: ROOT / "studies" / "sweeps" / f"{name}.csv" for name in ("extracted", "chains")}
DEVICES = ["d1", "d2", "ml1"]
NODES = ["vout", "xdut.n1", "xdut.lg"]
LOG = """sweep_run 1 periods = 120 vout = 0.4 settle = 0.1
sweep_runs = 1
sweep_window = 24
vout_v = 0.428686
pabs_uw = 168.511
pav_uw = 1000
pce_pct = 10.9056
settle_error_pct = 0.100482
rfin_peak_v = 0.599002
sweep_end vout = 0.428704 xdut.n1 = 0.233429 xdut.lg = 0.513625
d1.vds_peak_v = 0.850413
d1.vgs_peak_v = 0.850413
d2.vds_peak_v = 0.717257
ml1.vds_peak_v = 0.850413
"""


def test_loads_are_even_in_log():
    points = SWEEP.loads(1e3, 10e6, 13)
    print([f"{load:.4g}" for load in points])
    assert len(points) == 13 and points[0] == 1e3 and points[-1] == 10e6
    ratios = [high / low for low, high in zip(points, points[1:])]
    assert all(ratio == pytest.approx(10 ** (1 / 3)) for ratio in ratios)


@pytest.mark.parametrize("low, high, count", [(0, 1e6, 13), (1e6, 1e3, 13), (1e3, 1e6, 1)])
def test_bad_loads_fail(low, high, count):
    with pytest.raises(SWEEP.SweepError):
        SWEEP.loads(low, high, count)


def test_run_reads():
    figures, peaks, ends = SWEEP.read_run(LOG, "deck", DEVICES, NODES)
    print(figures, peaks, ends)
    assert figures["vout_v"] == 0.428686 and figures["sweep_window"] == 24
    assert peaks == {"d1": 0.850413, "d2": 0.717257, "ml1": 0.850413}
    assert ends == [0.428704, 0.233429, 0.513625]


@pytest.mark.parametrize("old, new, words", [
    ("vout_v = 0.428686", "vout_v = 0.4286B6", "is not a number"),
    ("vout_v = 0.428686", "vout_v = nan", "vout_v = nan"),
    ("pce_pct = 10.9056\n", "", "no pce_pct"),
    ("ml1.vds_peak_v = 0.850413\n", "", "not d1, d2, ml1"),
    ("d2.vds_peak_v = 0.717257\n", "d2.vds_peak_v = 0.717257\nd2.vds_peak_v = 0.7\n", "printed twice"),
    ("sweep_end vout", "sweep_end vout = 0.4\nsweep_end vout", "2 sweep_end lines"),
    ("xdut.lg = 0.513625", "xdut.la = 0.513625", "sweep_end names"),
    ("xdut.n1 = 0.233429", "xdut.n1 = 0.2334x9", "not a number"),
    ("xdut.n1 = 0.233429", "xdut.n1 = inf", "sweep_end xdut.n1 = inf"),
])
def test_bad_run_fails(old, new, words):
    log = LOG.replace(old, new, 1)
    assert log != LOG
    with pytest.raises(SizerError, match=words) as error:
        SWEEP.read_run(log, "deck", DEVICES, NODES)
    print(error.value)


def test_empty_run_fails():
    with pytest.raises(SWEEP.SweepError, match="no sweep_runs"):
        SWEEP.read_run("", "deck", DEVICES, NODES)


@pytest.mark.parametrize("peaks, device, flagged", [
    ({"d1": 1.2, "d2": 1.6}, "d2", 1),
    ({"d1": 1.6, "d2": 1.2}, "d1", 1),
    ({"d1": 1.5, "d2": 1.4}, "d1", 0),
    ({"d1": 1.4, "d2": 1.5001}, "d2", 1),
])
def test_row_takes_the_greatest_peak(peaks, device, flagged):
    figures = dict.fromkeys(SWEEP.FIGURES, 1.0)
    row = SWEEP.point_row("chain1", 1, 1e4, figures, peaks)
    print(row)
    assert (row["vds_peak_device"], row["over_limit"]) == (device, flagged)


def test_bare_chain_has_no_limiter():
    chain = SWEEP.bare_chain(load(ROOT / "designs" / "dickson2.toml"), 3)
    text = chain.schematic_text()
    print(text)
    assert [element.name for element in chain.mosfets()] == ["D1", "D2", "D3", "D4", "D5", "D6"]
    assert "XRU " not in text and "XML1 " not in text
    assert chain.inner_nodes == ["n1", "n2", "n3", "n4", "n5"]
    assert text.splitlines()[0] == "* chain3: 3-stage Dickson chain without a limiter"


@pytest.mark.parametrize("ohm, share", [(50, 1.0), (100, 8 / 9)])
def test_port_against_a_hand_calculation(tmp_path, ohm, share):
    # A resistor on the port absorbs 4 Rs R / (Rs + R)^2 of the available power
    deck = tmp_path / "sweep.sp"
    deck.write_text((CASES / "sweep_resistor.sp").read_text().replace("{ohm}", str(ohm))
                    .replace("{body}", str(ROOT / "benches" / "sweep.sp")))
    run = run_deck(deck, kit=True).check()
    figures, peaks, _ = SWEEP.read_run(run.log, deck, [], ["vout", "xdut.n1"])
    print(f"{ohm} Ohm: {figures['pabs_uw']:.2f} uW of {figures['pav_uw']:.0f} uW, hand {1000 * share:.2f} uW")
    assert figures["pav_uw"] == pytest.approx(1000)
    assert figures["pabs_uw"] == pytest.approx(1000 * share, rel=0.005)


def test_sweep_point_against_the_rect_bench(tmp_path):
    # The rect bench at the power that the sweep absorbed must give its Vout and PCE
    from allstagesizer.model import load_table
    from allstagesizer.sizing import load_specification, run_points

    design = ROOT / "designs" / "dickson1.toml"
    rectifier = load(design)
    cell = rectifier.write_schematic(tmp_path / "dickson1.spice")
    row = SWEEP.sweep_case("dickson1", rectifier, cell, [10e3], 0.0, tmp_path / "sweep")[0]
    pin_dbm = 10 * math.log10(float(row["pabs_uw"]) / 1e3)
    specification = load_specification(ROOT / "signoff" / "dickson1.limits.toml")
    found = run_points(rectifier, tmp_path / "rect", specification, [("tt", round(pin_dbm, 4), 10e3)],
                       load_table(), 1, cell=cell, start=ROOT / "benches" / "dickson1" / "start.sp")
    figures = next(iter(found.values()))
    print(f"sweep: {row['pabs_uw']} uW, Vout {row['vout_v']} V, PCE {row['pce_pct']} %; rect bench at "
          f"{pin_dbm:.3f} dBm: Vout {figures['vout_v']} V, PCE {figures['pce_pct']} %")
    assert figures["vout_v"] == pytest.approx(float(row["vout_v"]), rel=0.02)
    assert figures["pce_pct"] == pytest.approx(float(row["pce_pct"]), rel=0.02)


def chain_digests(table):
    """The digests of the chain netlists, written again from the design file that the table names."""
    design = next(name for _, name in table.digests if name.endswith(".toml"))
    base, found = load(ROOT / design), {}
    for _, name in table.digests:
        if name.endswith(".spice"):
            stages = int(Path(name).stem.removeprefix("chain"))
            text = SWEEP.bare_chain(base, stages).schematic_text().encode()
            found[name] = hashlib.sha256(text).hexdigest()
    return found


def test_committed_tables_are_current():
    # Extract every block whose netlist the extracted table names, then compare every digest
    extracted = read_table(TABLES["extracted"])
    netlists = [name for _, name in extracted.digests if name.startswith("build/extracted/")]
    for name in netlists:
        print(f"make {name}", flush=True)
        subprocess.run(["make", name], cwd=ROOT, check=True, capture_output=True)
    changed = changed_files(extracted, ROOT)
    chains = read_table(TABLES["chains"])
    regenerated = chain_digests(chains)
    changed += [name for hexdigest, name in chains.digests
                if (regenerated[name] if name in regenerated else _file_digest(ROOT / name)) != hexdigest]
    print(f"{len(extracted.digests) + len(chains.digests)} digests, changed: {changed or 'none'}")
    assert len(netlists) == 3 and len(regenerated) == 3
    assert not changed


def _file_digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else None


@pytest.mark.parametrize("check", TRENDS, ids=[check.__name__ for check in TRENDS])
@pytest.mark.parametrize("name", TABLES)
def test_trend_holds(name, check):
    result = check(read_table(TABLES[name]).points)
    print(f"{name}, {result.name}: {result.text}")
    assert result.passed


def fake_log(settle, window=24, runs=2):
    return (LOG.replace("settle_error_pct = 0.100482", f"settle_error_pct = {settle}")
            .replace("sweep_window = 24", f"sweep_window = {window}").replace("sweep_runs = 1", f"sweep_runs = {runs}"))


def test_unsettled_load_goes_on_from_its_end(tmp_path, monkeypatch):
    # A load left at 0.5 % runs a second deck from its own end and windows, and its runs add up
    from allstagesizer.spice import Run

    rectifier = load(ROOT / "designs" / "dickson1.toml")
    cell = rectifier.write_schematic(tmp_path / "dickson1.spice")
    logs = iter([fake_log(0.5, window=96, runs=10), fake_log(0.1, window=384, runs=3)])
    decks = []

    def fake_run(deck, kit):
        decks.append(Path(deck))
        return Run(Path(deck), next(logs))

    monkeypatch.setattr(SWEEP, "run_deck", fake_run)
    row = SWEEP.sweep_case("dickson1", rectifier, cell, [1e4], 0.0, tmp_path / "sweep")[0]
    print(row, [str(deck.relative_to(tmp_path)) for deck in decks])
    assert [deck.parent.name for deck in decks] == ["load_00", "again_1"]
    assert "window_start=96" in decks[1].read_text() and row["runs"] == 13
    assert row["settle_error_pct"] == "0.1"


def test_bench_settles_to_the_limit_of_the_trend_checks():
    # The sweep ends a load where the trend checks take it as settled, and the driver runs again past it
    found = re.findall(r"^\.param .*\bsettle_limit=(\S+)", SWEEP.BODY.read_text(), re.MULTILINE)
    print(f"settle_limit = {found}, trend checks {SETTLED_PCT} %")
    assert [float(value) for value in found] == [SETTLED_PCT]


def test_commit_is_read_before_the_table_is_written(tmp_path, monkeypatch):
    # The table itself must not make the work tree read as changed
    table, seen = tmp_path / "chains.csv", []
    monkeypatch.setattr(SWEEP, "commit_line", lambda: seen.append(table.exists()) or "abc1234")
    monkeypatch.setattr(SWEEP, "sweep_case", lambda name, rectifier, *rest: [
        SWEEP.point_row(name, rectifier.stages, 1e4, dict.fromkeys(SWEEP.FIGURES, 1.0), {"d1": 1.0})])
    assert SWEEP.main(["chains", str(ROOT / "designs/dickson2.toml"), "--stages", "1", "--folder",
                       str(tmp_path / "runs"), "--csv", str(table)]) == 0
    print(table.read_text())
    assert seen == [False] and "# commit: abc1234\n" in table.read_text()


def test_resume_takes_only_an_unchanged_deck(tmp_path, monkeypatch):
    from allstagesizer.spice import Run

    rectifier = load(ROOT / "designs" / "dickson1.toml")
    cell = rectifier.write_schematic(tmp_path / "dickson1.spice")
    place = tmp_path / "load_00"
    calls = []

    def fake_run(deck, kit):
        calls.append(deck)
        (Path(deck).parent / "sweep_1.log").write_text(LOG)
        return Run(Path(deck), LOG)

    monkeypatch.setattr(SWEEP, "run_deck", fake_run)
    params = {"rload": "10000", "pav_dbm": "0", "window_start": 0}
    SWEEP.run_point(place, rectifier, cell, params, None, resume=True)
    *_, reused = SWEEP.run_point(place, rectifier, cell, params, None, resume=True)
    print(f"{len(calls)} runs, reused {reused}")
    assert len(calls) == 1 and reused

    # Another load, another start or a log with an error line runs again
    *_, reused = SWEEP.run_point(place, rectifier, cell, {**params, "rload": "20000"}, None, resume=True)
    assert not reused and len(calls) == 2
    *_, reused = SWEEP.run_point(place, rectifier, cell, {**params, "rload": "20000"}, [0.5, 0.25, 0.48], resume=True)
    assert not reused and len(calls) == 3
    (place / "sweep_1.log").write_text(LOG + "Error: the transient stopped short of its 120 periods\n")
    *_, reused = SWEEP.run_point(place, rectifier, cell, {**params, "rload": "20000"}, [0.5, 0.25, 0.48], resume=True)
    assert not reused and len(calls) == 4


@pytest.mark.parametrize("given", [True, False], ids=["folder given", "default folder"])
def test_loads_run_in_their_folder(tmp_path, monkeypatch, given):
    # The runs go under --folder, or under build/sweeps/SET of the project without it
    folders = []
    monkeypatch.setattr(SWEEP, "commit_line", lambda: "abc1234")
    monkeypatch.setattr(SWEEP, "ROOT", tmp_path / "project")
    monkeypatch.setattr(SWEEP, "sweep_case", lambda name, rectifier, cell, points, pav_dbm, folder, *rest: folders.append(
        folder) or [SWEEP.point_row(name, rectifier.stages, 1e4, dict.fromkeys(SWEEP.FIGURES, 1.0), {"d1": 1.0})])
    folder = tmp_path / "run" if given else tmp_path / "project" / "build" / "sweeps" / "chains"
    arguments = ["chains", str(ROOT / "designs/dickson2.toml"), "--stages", "1", "--csv", str(tmp_path / "chains.csv")]
    assert SWEEP.main(arguments + (["--folder", str(folder)] if given else [])) == 0
    print(folders)
    assert folders == [folder]
