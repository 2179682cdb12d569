# Sizer: rows, bounds, trials and studies

import dataclasses
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as klayout
import optuna
import pytest

from allstagesizer import load
from allstagesizer.cli import main
from allstagesizer.model import load_table
from allstagesizer.rectifier import from_table
from allstagesizer import sizing
from allstagesizer.sizing import (Row, Search, SizerError, Space, bench_figures, corner_body, judge,
                                  load_specification, node_farad, open_study, square_capacitor, stage_margin)
from postgres import postgres_url  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dickson2.toml"
LIMITS = ROOT / "signoff" / "dickson2.limits.toml"
BODY = ROOT / "benches" / "rect.sp"
TT = ("tt", 0, 10e3)

DICKSON2 = load(DESIGN)
SPECIFICATION = load_specification(LIMITS)
TABLE = load_table()


# Rows of the specification

def test_rows_of_the_specification():
    names = [row.name for row in SPECIFICATION.rows]
    print(f"judged: {', '.join(names)}")
    print(f"left out: {', '.join(name for name, _ in SPECIFICATION.left_out)}")
    assert names[0] == "pce"
    assert {"vds_peak", "vgs_peak", "vout_low_power", "ripple", "area", "on_target_stress", "settled"} <= set(names)
    assert {name for name, _ in SPECIFICATION.left_out} == {"pce_mc", "on_target_mc", "settled_mc", "pce_stretch"}


def row_edges():
    """Each bound of each row, with a value a thousandth inside and a thousandth past it."""
    for row in SPECIFICATION.rows:
        for limit, sense in ((row.low, -1), (row.high, 1)):
            if limit is not None:
                step = 1e-3 * max(abs(limit), 1)
                yield pytest.param(row, limit - sense * step, limit + sense * step, id=f"{row.name}-{sense}")


@pytest.mark.parametrize("row, inside, past", list(row_edges()))
def test_constraint_of_each_row_at_its_limit(row, inside, past):
    print(f"{row.name}: {inside:g} gives {row.violation(inside):+.2e}, {past:g} gives {row.violation(past):+.2e}")
    assert row.violation(inside) <= 0 < row.violation(past)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "1.2"])
def test_constraint_of_a_garbled_value_fails(value):
    with pytest.raises(SizerError, match="not a number"):
        SPECIFICATION.rows[0].violation(value)


@pytest.mark.parametrize("name, values, worst", [
    ("pce", {"ss": 17.0, "ff": 16.0}, ("ff", 16.0)),
    ("pce", {"ff": 16.0, "ss": 17.0}, ("ff", 16.0)),
    ("vds_peak", {"ss": 1.6, "cold": 1.4}, ("ss", 1.6)),
    ("vds_peak", {"cold": 1.4, "ss": 1.6}, ("ss", 1.6)),
    ("on_target", {"ss": -0.5, "ff": 0.8}, ("ff", 0.8)),
    ("on_target", {"ff": -0.8, "ss": 0.5}, ("ff", -0.8)),
])
def test_worst_point_in_both_orders(name, values, worst):
    row = next(row for row in SPECIFICATION.rows if row.name == name)
    assert row.worst(values) == worst


def test_points_of_a_trial():
    points = SPECIFICATION.points()
    print(points)
    assert len(points) == len(set(points)) == 10
    assert {corner for corner, pin, _ in points if pin == 3} == {"ss", "cold"}
    assert {corner for corner, pin, _ in points if pin == 0} == {"ss", "cold", "ff", "hot"}
    assert SPECIFICATION.points([TT]) == [TT]
    with pytest.raises(SizerError, match="unknown corner 'slow'"):
        SPECIFICATION.points([("slow", 0, 10e3)])


def test_worst_of_nothing_fails():
    with pytest.raises(SizerError, match="no values"):
        SPECIFICATION.rows[0].worst({})


def test_judge_takes_each_row_at_its_own_points():
    base = {name: 1.0 for name in sizing.FIGURES} | {name: 1.0 for name in sizing.PEAKS}
    figures = {("ss", 0, 10e3): dict(base, pce_pct=18.0), ("ff", 0, 10e3): dict(base, pce_pct=16.0),
               ("ss", 3, 10e3): dict(base, pce_pct=5.0, vds_peak_v=1.7)}
    judged = {row.name: (point, value, violation) for row, point, value, violation in judge(SPECIFICATION, figures, 30e3)}
    assert judged["pce"][:2] == (("ff", 0, 10e3), 16.0)
    assert judged["vds_peak"][:2] == (("ss", 3, 10e3), 1.7) and judged["vds_peak"][2] > 0
    assert judged["area"][1] == 30e3 and judged["area"][2] < 0
    assert judged["vout_low_power"][0] is None


@pytest.mark.parametrize("text, words", [
    ("", "no .*rect.* row|no pce row|not a readable"),
    ("[[spec]]\nname = 'pce'\nfigure = 'rect.pce_pct'\nmin = 15\n", "has no pin_dbm"),
    ("[[spec]]\nname = 'gain'\nfigure = 'amp.gain_db'\nmin = 15\n", "cannot make"),
    ("[[spec]]\nname = 'pce'\nfigure = 'rect.pce_pct'\nmin = 15\nat = {pin_dbm = 1, rload = 1e3}\n", "no binding"),
    ("[[spec]\n", "not a readable"),
])
def test_bad_specification_fails(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SizerError, match=words):
        load_specification(path)


# Stage capacitor bound

def test_diode_capacitance_against_hand_figure():
    # doc/hand_calculation.md gives about 0.12 pF for the two 100 um diodes on n1 under the swing (ngspice AC,
    # tt); the bound takes the characterisation at zero bias, where the junctions are wider
    farad = node_farad(DICKSON2.diode, TABLE)
    print(f"two 100 um diodes at zero bias: {farad * 1e12:.4f} pF, hand figure under the swing 0.12 pF")
    assert 0.12e-12 < farad < 1.5 * 0.12e-12


@pytest.mark.parametrize("share, met", [(1.001, True), (0.999, False)])
def test_stage_bound_at_its_edge(share, met):
    target = share * sizing.STAGE_RATIO * node_farad(DICKSON2.diode, TABLE)
    unit = DICKSON2.stage_capacitor
    side = unit.width_um
    for _ in range(60):
        side *= (target / dataclasses.replace(unit, width_um=side, length_um=side).farad) ** 0.5
    rectifier = dataclasses.replace(DICKSON2, stage_capacitor=dataclasses.replace(unit, width_um=side, length_um=side))
    margin = stage_margin(rectifier, TABLE)
    print(f"stage capacitor {rectifier.stage_capacitor.farad * 1e12:.4f} pF: margin {margin:+.4f}")
    assert (margin >= 0) == met


@pytest.mark.parametrize("farad", [0.5e-12, 1.95e-12, 7.9e-12, 8.1e-12, 30e-12])
def test_square_capacitor_reaches_its_capacitance(farad):
    capacitor = square_capacitor(farad)
    print(f"{farad * 1e12:g} pF: {capacitor.units} x {capacitor.width_um} um")
    capacitor.check("stage capacitor")
    assert farad <= capacitor.farad < farad * 1.02 + 0.01e-12


def test_space_takes_the_base_design_back():
    space = Space(DICKSON2, TABLE)
    trial = optuna.trial.FixedTrial(space.params(DICKSON2))
    again = space.suggest(trial)
    print(again.design_text())
    assert again.diode == DICKSON2.diode and again.limiter == DICKSON2.limiter
    assert again.output_capacitor == DICKSON2.output_capacitor
    assert again.stage_capacitor.farad == pytest.approx(DICKSON2.stage_capacitor.farad, rel=2e-3)


DRIVEN = ROOT / "tests" / "cases" / "dickson2_driven.toml"


def test_space_takes_a_driven_design_back():
    driven = load(DRIVEN)
    space = Space(driven, TABLE, {"limiter_form": "driven_n1"})
    params = space.params(driven)
    print({key: value for key, value in params.items() if key.startswith(("sense", "inverter"))})
    again = space.suggest(optuna.trial.FixedTrial(params))
    assert again.limiter == driven.limiter
    assert from_table(tomllib.loads(again.design_text())) == again


def isolated_study(base):
    """A study of one feasible trial whose sizes put D2 in an isolated p-well."""
    isolated = dataclasses.replace(base, bodies=("VSS", "anode", "VSS", "VSS"))
    worst = {row.name: [None, None, 0.0] for row in SPECIFICATION.rows}
    worst["pce"] = [17.5, "tt/0/10000.0", -0.1]
    study = optuna.create_study(direction="maximize")
    distribution = optuna.distributions.IntDistribution(1, 8)
    study.add_trial(optuna.trial.create_trial(params={"diode_fingers": 4}, distributions={"diode_fingers": distribution},
                                              value=17.5, user_attrs={"design": isolated.design_text(), "worst": worst},
                                              system_attrs={"constraints": [0.0]}))
    return study


def test_isolated_well_is_refused_for_a_signed_off_block(tmp_path):
    assert (ROOT / "signoff" / "dickson2.toml").is_file()
    search = Search(DICKSON2, SPECIFICATION, TABLE, tmp_path, 1, (TT,))
    with pytest.raises(SizerError, match="D2 in isolated p-wells.*signoff/dickson2.toml") as refusal:
        sizing.write_best(search, isolated_study(DICKSON2), tmp_path)
    print(f"refused: {refusal.value}")
    assert not list(tmp_path.glob("*.toml"))


def test_isolated_well_is_written_for_a_block_without_sign_off(tmp_path):
    study_only = dataclasses.replace(DICKSON2, name="nokit_study")
    assert not (ROOT / "signoff" / "nokit_study.toml").exists()
    search = Search(study_only, SPECIFICATION, TABLE, tmp_path, 1, (TT,))
    path, found = sizing.write_best(search, isolated_study(study_only), tmp_path)
    print(f"wrote {path}")
    assert found and load(path).isolated == ["D2"]


def missing_trial(number, design, misses):
    """A completed trial of design that misses the rows of misses, {name: relative excess}, and meets the rest."""
    worst = {row.name: [1.0, "tt/0/10000.0", misses.get(row.name, -0.1)] for row in SPECIFICATION.rows}
    distribution = optuna.distributions.IntDistribution(1, 8)
    return optuna.trial.create_trial(params={"diode_fingers": number}, distributions={"diode_fingers": distribution},
                                     value=1.0, user_attrs={"design": design.design_text(), "worst": worst},
                                     constraints={row.name: worst[row.name][2] for row in SPECIFICATION.rows})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("one, two, picked", [
    ({"pce": 0.73}, {"pce": 0.66, "vds_peak": 0.03}, "one"),
    ({"pce": 0.73}, {"pce": 0.72}, "two"),
    ({"pce": 0.5, "vds_peak": 0.01}, {"pce": 0.4, "vout_low_power": 0.2}, "one"),
])
def test_infeasible_pick_misses_fewest_rows(tmp_path, order, one, two, picked):
    # The two trials' diodes differ by a finger, so the sizes written tell which was picked
    fingers = {"one": DICKSON2.diode.fingers, "two": DICKSON2.diode.fingers - 1}
    designs = {name: dataclasses.replace(DICKSON2, name="nokit_study",
                                         diode=dataclasses.replace(DICKSON2.diode, fingers=count))
               for name, count in fingers.items()}
    trials = [missing_trial(1, designs["one"], one), missing_trial(2, designs["two"], two)]
    study = optuna.create_study(direction="maximize")
    for index in order:
        study.add_trial(trials[index])
    search = Search(designs["one"], SPECIFICATION, TABLE, tmp_path, 1, (TT,))
    path, found = sizing.write_best(search, study, tmp_path)
    print(path.read_text().splitlines()[1])
    assert not found and path.name == "nokit_study.infeasible.toml"
    assert load(path).diode.fingers == designs[picked].diode.fingers


def test_random_candidates_are_legal_and_read_back():
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=4))
    space = Space(DICKSON2, TABLE)
    for _ in range(40):
        trial = study.ask()
        candidate = space.suggest(trial)
        assert stage_margin(candidate, TABLE) >= -1e-9
        assert from_table(tomllib.loads(candidate.design_text())) == candidate
        study.tell(trial, 0.0)



def test_fixed_parameters_hold_in_every_trial():
    fixed = {"limiter_form": "shunt_n1", "d3_body": "VSS", "diode_fingers": "3"}
    space = Space(DICKSON2, TABLE, fixed)
    space.check_fixed()
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=4))
    for _ in range(20):
        trial = study.ask()
        candidate = space.suggest(trial)
        assert candidate.limiter.form == "shunt_n1" and candidate.bodies[2] == "VSS"
        assert candidate.diode.fingers == 3
        assert not set(fixed) & set(trial.params)
        study.tell(trial, 0.0)


@pytest.mark.parametrize("name, value, words", [
    ("diode_fingers", "8", None),
    ("diode_fingers", "9", "outside 1 to 8"),
    ("diode_finger_width_um", "50", None),
    ("diode_finger_width_um", "50.5", "outside 2 to 50"),
    ("diode_finger_width_um", "2.25", "in steps of 0.5"),
    ("diode_length_um", "0.13", None),
    ("diode_length_um", "0.125", "outside 0.13 to 0.3"),
    ("limiter_form", "stack", "no value for"),
    ("limiter_form", "shunt", "must be one of"),
    ("output_units", "two", "not a number"),
    ("d9_body", "VSS", "not a parameter"),
])
def test_fixed_value_at_its_edges(name, value, words):
    space = Space(DICKSON2, TABLE, {name: value})
    if words is None:
        space.check_fixed()
        return
    with pytest.raises(SizerError) as error:
        space.check_fixed()
    print(error.value)
    assert words in str(error.value)


# Corners and figures of one run

@pytest.mark.parametrize("corner, lines", [
    ("ss", [".lib cornerMOSlv.lib mos_ss", ".temp 27", ".lib cornerCAP.lib cap_wcs", ".lib cornerRES.lib res_wcs",
            ".lib cornerDIO.lib dio_ss"]),
    ("cold", [".lib cornerMOSlv.lib mos_tt", ".temp -40", ".lib cornerCAP.lib cap_typ", ".lib cornerDIO.lib dio_tt"]),
    ("ff", [".lib cornerMOSlv.lib mos_ff", ".lib cornerCAP.lib cap_bcs", ".lib cornerRES.lib res_bcs"]),
])
def test_corner_body(corner, lines):
    text = corner_body(SPECIFICATION.corners[corner], BODY.read_text())
    for line in lines:
        assert text.count(f"{line}\n") == 1, line
    assert "mos_tt" not in text or corner == "cold"


def test_corner_of_a_changed_body_fails():
    with pytest.raises(SizerError, match="not once"):
        corner_body(SPECIFICATION.corners["ss"], BODY.read_text().replace(".lib cornerCAP.lib cap_typ\n", ""))


LOG = "\n".join([f"{name} = 1.5" for name in sizing.FIGURES]
                + [f"{device}.{name} = {value}" for name in sizing.PEAKS
                   for device, value in (("d1", 1.2), ("d2", 1.4), ("ml1", 0.9))]
                + ["s_search runs = 2 vp = 1.0523 extended = 0"]) + "\n"


@pytest.mark.parametrize("devices", [["d1", "d2", "ml1"], ["ml1", "d2", "d1"]])
def test_bench_figures_take_the_greatest_peak(devices):
    figures = bench_figures(LOG, "deck", devices)
    assert figures["vds_peak_v"] == 1.4 and figures["vds_peak_v_device"] == "d2"
    assert figures["pce_pct"] == 1.5 and figures["vp_v"] == 1.0523


@pytest.mark.parametrize("log, words", [
    (LOG.replace("pce_pct = 1.5\n", ""), "no pce_pct"),
    (LOG + "pce_pct = 1.6\n", "twice"),
    (LOG.replace("pce_pct = 1.5", "pce_pct = nan"), "pce_pct = nan"),
    (LOG.replace("pce_pct = 1.5", "pce_pct = 1.2.3"), "not a number"),
    (LOG.replace("d2.vgs_peak_v = 1.4\n", ""), "vgs_peak_v printed for d1, ml1"),
    (LOG.replace("s_search runs", "s_searched runs"), "0 search lines"),
    (LOG + "s_search runs = 3 vp = 1.06 extended = 1\n", "2 search lines"),
    (LOG.replace("vp = 1.0523", "vp = 1.05.2"), "not a number"),
    (LOG.replace("vp = 1.0523", "vp = inf"), "vp = inf"),
])
def test_bench_figures_of_a_garbled_log_fail(log, words):
    with pytest.raises(SizerError, match=words):
        bench_figures(log, "deck", ["d1", "d2", "ml1"])


def test_area_against_the_gds(tmp_path):
    area = sizing.layout_area(DICKSON2, tmp_path)
    layout = klayout.Layout()
    layout.read(str(tmp_path / "layout.gds"))
    box = layout.top_cell().dbbox()
    print(f"layout build {area:.0f} um2, GDS outline {box.width():.2f} x {box.height():.2f} um")
    assert area == pytest.approx(box.width() * box.height(), rel=1e-4)


# Trials on the kit's models

def one_point_search(folder, body=None):
    search = Search(DICKSON2, SPECIFICATION, TABLE, folder, 1, (TT,))
    if body is not None:
        path = folder / "body_under_test.sp"
        folder.mkdir(parents=True, exist_ok=True)
        path.write_text(body)
        search_body = path
    else:
        search_body = BODY
    return search, search_body


def run_one_trial(monkeypatch, folder, body=None):
    search, path = one_point_search(folder, body)
    monkeypatch.setattr(sizing, "BODY", path)
    study = optuna.create_study(direction="maximize", sampler=optuna.samplers.TPESampler(seed=2))
    study.enqueue_trial(search.space.params(DICKSON2))
    study.optimize(search.objective, n_trials=1, catch=(sizing.TrialFailed,), callbacks=[sizing.progress])
    return search, study.trials[0]


def test_crashed_run_is_a_failed_trial(monkeypatch, tmp_path):
    body = BODY.read_text().replace("* Source and load", ".include nowhere.sp\n* Source and load", 1)
    _, trial = run_one_trial(monkeypatch, tmp_path / "crash", body)
    print(f"{trial.state.name}: {trial.user_attrs.get('failure')}")
    assert trial.state == optuna.trial.TrialState.FAIL
    assert trial.value is None
    assert "ngspice failed" in trial.user_attrs["failure"] and "rect.sp" in trial.user_attrs["failure"]


def test_missed_target_fails_on_target(monkeypatch, tmp_path):
    # One transient at 0.7 of the start amplitude absorbs about half the target and ends the search there
    body = BODY.read_text()
    assert body.count(" runs_max=10 ") == 1 and body.count("\n.param vp={vp_start}\n") == 1
    body = body.replace(" runs_max=10 ", " runs_max=1 ").replace("\n.param vp={vp_start}\n", "\n.param vp={0.7*vp_start}\n")
    search, trial = run_one_trial(monkeypatch, tmp_path / "starved", body)
    print(f"{trial.state.name}: {trial.user_attrs.get('worst', {}).get('on_target')}")
    assert trial.state == optuna.trial.TrialState.COMPLETE
    assert trial.constraints["on_target"] > 0
    assert not sizing.feasible(trial)


def study_trials(folder, seed):
    folder.mkdir(parents=True)
    search = Search(DICKSON2, SPECIFICATION, TABLE, folder, 1, (TT,))
    study = open_study("repeat", f"sqlite:///{folder / 'study.db'}", seed)
    sizing.run_study(search, study, 2, seed)
    return [(trial.params, trial.value, trial.state.name) for trial in study.trials]


def test_same_seed_gives_the_same_trials(tmp_path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        first, second = pool.map(lambda name: study_trials(tmp_path / name, 11), ["first", "second"])
    for trial in first:
        print(trial)
    assert len(first) == 2
    assert first == second


@pytest.mark.parametrize("name, kind", [("tpe", "TPESampler"), ("random", "RandomSampler")])
def test_sampler_by_name(tmp_path, name, kind):
    study = sizing.open_study("chosen", f"sqlite:///{tmp_path / 'study.db'}", 3, name)
    assert type(study.sampler).__name__ == kind


def test_unknown_sampler_fails(tmp_path):
    with pytest.raises(SizerError, match="no sampler 'grid'"):
        sizing.open_study("chosen", f"sqlite:///{tmp_path / 'study.db'}", 3, "grid")


def test_trials_table(tmp_path):
    import csv

    search = Search(DICKSON2, SPECIFICATION, TABLE, tmp_path, 1, (TT,))
    study = optuna.create_study(direction="maximize")
    worst = {row.name: [None, None, 0.0] for row in SPECIFICATION.rows}
    worst["pce"] = [17.5, "tt/0/10000.0", -0.1]
    distribution = optuna.distributions.IntDistribution(1, 8)
    study.add_trial(optuna.trial.create_trial(params={"diode_fingers": 4}, distributions={"diode_fingers": distribution},
                                              value=17.5, user_attrs={"worst": worst},
                                              system_attrs={"constraints": [0.0]}))
    study.add_trial(optuna.trial.create_trial(state=optuna.trial.TrialState.FAIL, user_attrs={"failure": "crashed"}))
    path = tmp_path / "trials.csv"
    sizing.write_trials(search, study, path)
    with path.open() as stream:
        rows = list(csv.DictReader(stream))
    print(rows)
    assert [row["state"] for row in rows] == ["COMPLETE", "FAIL"]
    assert rows[0]["pce"] == "17.5" and rows[0]["pce_at"] == "tt/0/10000.0" and rows[0]["diode_fingers"] == "4"
    assert rows[0]["feasible"] == "True" and rows[1]["feasible"] == "False"
    assert rows[1]["failure"] == "crashed" and rows[1]["pce"] == ""


# Command line

@pytest.mark.parametrize("case", ["bad storage", "missing design", "zero trials", "no workers", "bad point",
                                  "bad fix", "fix twice", "fix out of range"])
def test_bad_command_exits_2(tmp_path, capsys, case):
    arguments = [str(DESIGN), "--trials", "1", "--folder", str(tmp_path / "run")]
    if case == "bad storage":
        arguments += ["--storage", f"postgresql+psycopg2://postgres@/studies?host={tmp_path}&port=1"]
    elif case == "missing design":
        arguments[0] = str(tmp_path / "absent.toml")
    elif case == "zero trials":
        arguments[2] = "0"
    elif case == "no workers":
        arguments += ["--workers", "0"]
    elif case == "bad point":
        arguments += ["--points", "tt:0"]
    elif case == "bad fix":
        arguments += ["--fix", "limiter_form"]
    elif case == "fix twice":
        arguments += ["--fix", "d2_body=VSS", "d2_body=anode"]
    else:
        arguments += ["--fix", "diode_fingers=0"]
    try:
        code = main(["size", *arguments])
    except SystemExit as error:
        code = error.code
    error = capsys.readouterr().err.strip().splitlines()
    print(f"{case}: exit {code}, {error[-1:]}")
    assert code == 2
    assert len(error) >= 1 and "Traceback" not in "\n".join(error)
    if case not in ("bad point", "bad fix"):
        assert len(error) == 1


def test_two_workers_share_a_postgres_study(tmp_path, postgres_url):  # noqa: F811
    def worker(name):
        command = [sys.executable, "-m", "allstagesizer", "size", str(DESIGN), "--trials", "1", "--seed", "5",
                   "--storage", postgres_url, "--study", "shared", "--folder", str(tmp_path / name),
                   "--points", "tt:0:10e3"]
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(worker, ["one", "two"]))
    for result in results:
        print(result.stdout.strip(), result.stderr.strip()[-300:])
        assert result.returncode in (0, 1), result.stderr
        assert "trial" in result.stdout
    study = optuna.load_study(study_name="shared", storage=postgres_url)
    finished = [trial for trial in study.trials if trial.state.is_finished()]
    print(f"{len(finished)} finished trials: {[trial.state.name for trial in finished]}")
    assert len(finished) == 2
