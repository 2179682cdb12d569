# Stress-aware search against batch ngspice

import csv
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from . import model
from .devices import MIM_AREA_F_PER_UM2, MIM_LARGEST_F, MIM_PERIMETER_F_PER_UM, MimCapacitor, Mosfet, \
    RppdResistor, SizeError
from .rectifier import BODIES, FORMS, STAGES_OF_DRIVE, Limiter, from_table
from .spice import NgspiceError, run_decks, with_params
from .starts import start_text

ROOT = Path(__file__).resolve().parents[1]
BODY = ROOT / "benches" / "rect.sp"
LAYOUT = ROOT / "allstagesizer" / "layout" / "build.py"

# Corners that bind each condition of the specification: stress and low-power Vout at the slow
# corners, PCE at all four because the limiter leaks most at ff and hot
BINDING = {
    (0, 10e3): ("ss", "cold", "ff", "hot"),
    (3, 10e3): ("ss", "cold"),
    (3, 100e3): ("ss", "cold"),
    (-10, 100e3): ("ss", "cold"),
}

# Attempts to open a study that other workers may be creating at the same moment
STUDY_ATTEMPTS = 5

# Each stage capacitor at least ten times the capacitance of the two diodes on its node
STAGE_RATIO = 10

# The row whose worst value is the objective, and the name of the stage-capacitor bound among the constraints
OBJECTIVE = "pce"
STAGE_BOUND = "stage_capacitor_bound"

# Bench figures, and the peaks that each MOS prints
FIGURES = ("pce_pct", "vout_v", "ripple_mv", "pabs_uw", "pabs_error_pct", "pabs_ratio", "settle_error_pct")
PEAKS = ("vds_peak_v", "vgs_peak_v", "vsb_peak_v", "vdb_peak_v", "vgb_peak_v")
FIGURE_LINE = re.compile(r"^(?:([a-z]+[0-9]+)\.)?([a-z_]+) = (\S+)\s*$", re.MULTILINE)
SEARCH_LINE = re.compile(r"^s_search runs = \S+ vp = (\S+) extended = \S+\s*$", re.MULTILINE)
AREA_LINE = re.compile(r"^\w+: \S+ um by \S+ um, (\S+) um2$", re.MULTILINE)

# Kit library sections of each corner setting
MOS_SECTIONS = {"tt": "mos_tt", "ff": "mos_ff", "ss": "mos_ss"}
DIODE_SECTIONS = {"tt": "dio_tt", "ff": "dio_ff", "ss": "dio_ss"}
PASSIVE_SECTIONS = {None: "typ", "bcs": "bcs", "wcs": "wcs"}
KIT_LINES = (".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ", ".lib cornerRES.lib res_typ",
             ".lib cornerDIO.lib dio_tt")


class SizerError(RuntimeError):
    """A candidate, study or specification that the sizer cannot use. The message says why."""


# Specification

@dataclass(frozen=True)
class Row:
    """One row of the specification that the search judges, as a bound on a figure at its conditions."""

    name: str
    figure: str
    low: float = None
    high: float = None
    conditions: tuple = ()

    def violation(self, value):
        """Relative excess over the bound; zero or less is met."""
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizerError(f"{self.name}: {value!r} is not a number")
        parts = []
        if self.low is not None:
            parts.append((self.low - value) / abs(self.low or 1))
        if self.high is not None:
            parts.append((value - self.high) / abs(self.high or 1))
        return max(parts)

    def worst(self, values):
        """The point of the largest violation, the first of equals, from {point: value}."""
        if not values:
            raise SizerError(f"{self.name}: no values to judge")
        return max(values.items(), key=lambda item: self.violation(item[1]))


@dataclass(frozen=True)
class Specification:
    rows: tuple
    corners: dict
    left_out: tuple
    source: str = ""

    def points(self, only=None):
        """The (corner, pin_dbm, rload) runs of a trial, in a fixed order."""
        found = []
        for condition, corners in BINDING.items():
            if any(condition in row.conditions for row in self.rows):
                found += [(corner, *condition) for corner in corners]
        if only:
            if unknown := [point for point in only if point[0] not in self.corners]:
                raise SizerError(f"unknown corner {unknown[0][0]!r}; {self.source} holds {', '.join(self.corners)}")
            return list(only)
        return found


def _listed(value):
    return list(value) if isinstance(value, list) else [value]


def load_specification(path):
    """The rows of a limits file that a single candidate can be judged on."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizerError(f"{path}: not a readable specification ({error})") from None
    corners = {corner["name"]: corner for corner in table.get("corner", [])}
    rows, left_out = [], []
    for spec in table.get("spec", []):
        name = spec.get("name", "?")
        if spec.get("stretch"):
            left_out.append((name, "a stretch row, reported beside the result"))
            continue
        if spec.get("samples"):
            left_out.append((name, "a mismatch row, judged by signoff on the extracted block"))
            continue
        bench, _, figure = str(spec.get("figure", "")).partition(".")
        if bench != "rect" and figure != "area_um2":
            raise SizerError(f"{path}: row {name} has the figure {spec.get('figure')!r}, which the sizer cannot make")
        at = spec.get("at", {})
        conditions = tuple((pin, rload) for pin in _listed(at.get("pin_dbm")) for rload in _listed(at.get("rload"))
                           if pin is not None and rload is not None)
        if bench == "rect" and not conditions:
            raise SizerError(f"{path}: row {name} has no pin_dbm and rload")
        if unbound := [condition for condition in conditions if condition not in BINDING]:
            raise SizerError(f"{path}: row {name} is at {unbound[0]}, for which the sizer has no binding corners")
        rows.append(Row(name, figure, spec.get("min"), spec.get("max"), conditions))
    if not rows or not any(row.name == OBJECTIVE for row in rows):
        raise SizerError(f"{path}: no {OBJECTIVE} row to aim at")
    if missing := {corner for corners in BINDING.values() for corner in corners} - set(corners):
        raise SizerError(f"{path}: no corner {', '.join(sorted(missing))}")
    return Specification(tuple(rows), corners, tuple(left_out), str(path))


# Candidate sizes

def node_farad(diode, table):
    """Capacitance of the two diodes on an odd node at zero bias and tt, from the characterisation."""
    device = table.device("tt", diode.finger_width_um, diode.length_um, "diode")
    grids = table.grids
    cathode = model._interpolate(0.0, grids["cathode_volts"], device.cathode_f_per_um)
    anode = model._interpolate(0.0, grids["anode_volts"], device.anode_f_per_um)
    return diode.width_um * (cathode + anode)


def stage_margin(rectifier, table):
    """Stage capacitance over ten times the diodes that it drives, less one; negative breaks the bound."""
    return rectifier.stage_capacitor.farad / (STAGE_RATIO * node_farad(rectifier.diode, table)) - 1


def square_capacitor(farad):
    """Equal square cap_cmim units that together reach at least farad."""
    units = max(1, math.ceil(farad / (0.98 * MIM_LARGEST_F)))
    share = farad / units
    area, edge = MIM_AREA_F_PER_UM2, 4 * MIM_PERIMETER_F_PER_UM
    side = (-edge + math.sqrt(edge * edge + 4 * area * share)) / (2 * area)
    side = max(math.ceil(side / 0.01 - 1e-6) * 0.01, 1.14)
    return MimCapacitor(round(side, 2), round(side, 2), units)


def _square_side(capacitor):
    if capacitor.width_um != capacitor.length_um:
        raise SizerError(f"the search draws square capacitors, not {capacitor.width_um} by {capacitor.length_um} um")
    return capacitor.width_um


class Space:
    """The sizes that the search chooses, drawn on top of a base design."""

    def __init__(self, base, table, fixed=None):
        self.base, self.table = base, table
        self.fixed = dict(fixed or {})
        self.named = set()

    def _pick(self, trial, name, low=None, high=None, step=None, choices=None):
        """The trial's value of a parameter, or its fixed value once checked against the same range."""
        self.named.add(name)
        if name not in self.fixed:
            if choices is not None:
                return trial.suggest_categorical(name, choices)
            if isinstance(low, int) and isinstance(high, int) and step is None:
                return trial.suggest_int(name, low, high)
            return trial.suggest_float(name, low, high, step=step)
        text = self.fixed[name]
        if choices is not None:
            if text not in choices:
                raise SizerError(f"--fix {name}={text}: must be one of {', '.join(choices)}")
            return text
        try:
            value = int(text) if isinstance(low, int) and step is None else float(text)
        except ValueError:
            raise SizerError(f"--fix {name}={text}: not a number") from None
        if not low <= value <= high or (step and abs((value - low) / step - round((value - low) / step)) > 1e-6):
            grid = f" in steps of {step:g}" if step else ""
            raise SizerError(f"--fix {name}={text}: outside {low:g} to {high:g}{grid}")
        return value

    def suggest(self, trial):
        base, pick = self.base, lambda *args, **keys: self._pick(trial, *args, **keys)
        count = 2 * base.stages
        diode = Mosfet(pick("diode_finger_width_um", 2.0, 50.0, 0.5), pick("diode_length_um", 0.13, 0.30, 0.005),
                       pick("diode_fingers", 1, 8))
        bodies = ("VSS",) + tuple(pick(f"d{index}_body", choices=BODIES) for index in range(2, count + 1))
        stage = square_capacitor(pick("stage_ratio", float(STAGE_RATIO), 4.0 * STAGE_RATIO)
                                 * node_farad(diode, self.table))
        storage = pick("storage_side_um", 10.0, 72.5, 0.5)
        output = pick("output_side_um", 30.0, 72.5, 0.5)
        form = pick("limiter_form", choices=FORMS)
        device = Mosfet(pick("limiter_finger_width_um", 0.5, 20.0, 0.1), pick("limiter_length_um", 0.13, 0.5, 0.005),
                        pick("limiter_fingers", 1, 4))
        if form == "stack":
            limiter = Limiter(form, device, count=pick("stack_count", 1, 4))
        else:
            resistors = [RppdResistor(0.5, pick(f"{key}_length_um", 2.0, 60.0, 0.5), pick(f"{key}_bends", 0, 6))
                         for key in ("upper", "lower")]
            limiter = Limiter(form, device, *resistors)
        if form == "driven_n1":
            drive = {}
            for key, load in STAGES_OF_DRIVE:
                drive[key] = Mosfet(pick(f"{key}_finger_width_um", 0.5, 10.0, 0.1),
                                    pick(f"{key}_length_um", 0.13, 2.0, 0.005), 1)
                drive[load] = RppdResistor(0.5, pick(f"{load}_length_um", 2.0, 60.0, 0.5),
                                           pick(f"{load}_bends", 0, 6))
            limiter = replace(limiter, **drive)
        candidate = replace(base, diode=diode, bodies=bodies, stage_capacitor=stage,
                            storage_capacitor=MimCapacitor(storage, storage),
                            output_capacitor=MimCapacitor(output, output, pick("output_units", 1, 4)),
                            limiter=limiter, source="")
        return _rounded(candidate).check()

    def check_fixed(self):
        """Refuse a fixed value outside its range or of no parameter of the base design's sizes."""
        import optuna

        self.named.clear()
        try:
            self.suggest(optuna.trial.FixedTrial(self.params(self.base)))
        except ValueError as error:
            raise SizerError(f"--fix: the design to start from has no value for {error}") from None
        if unknown := sorted(set(self.fixed) - self.named):
            raise SizerError(f"--fix {unknown[0]}: not a parameter of the sizes of {self.base.name}")

    def params(self, rectifier):
        """The parameters that give a design, for enqueueing it as a trial."""
        limiter = rectifier.limiter
        params = {
            "diode_finger_width_um": rectifier.diode.finger_width_um,
            "diode_length_um": rectifier.diode.length_um,
            "diode_fingers": rectifier.diode.fingers,
            **{f"d{index}_body": body for index, body in enumerate(rectifier.bodies[1:], start=2)},
            "stage_ratio": rectifier.stage_capacitor.farad / node_farad(rectifier.diode, self.table),
            "storage_side_um": _square_side(rectifier.storage_capacitor),
            "output_side_um": _square_side(rectifier.output_capacitor),
            "output_units": rectifier.output_capacitor.units,
            "limiter_form": limiter.form,
            "limiter_finger_width_um": limiter.device.finger_width_um,
            "limiter_length_um": limiter.device.length_um,
            "limiter_fingers": limiter.device.fingers,
        }
        if rectifier.storage_capacitor.units != 1:
            raise SizerError("the search draws the storage capacitor as one unit")
        if limiter.shunt:
            for key in ("upper", "lower"):
                resistor = getattr(limiter, key)
                if resistor.width_um != 0.5:
                    raise SizerError(f"the search draws the {key} resistor 0.5 um wide, not {resistor.width_um} um")
                params[f"{key}_length_um"] = resistor.length_um
                params[f"{key}_bends"] = resistor.bends
        else:
            params["stack_count"] = limiter.count
        if limiter.driven:
            for key, load in STAGES_OF_DRIVE:
                device, resistor = getattr(limiter, key), getattr(limiter, load)
                if device.fingers != 1 or resistor.width_um != 0.5:
                    raise SizerError(f"the search draws the {key} device in one finger and its load 0.5 um wide")
                params[f"{key}_finger_width_um"] = device.finger_width_um
                params[f"{key}_length_um"] = device.length_um
                params[f"{load}_length_um"] = resistor.length_um
                params[f"{load}_bends"] = resistor.bends
        return params


def _rounded(rectifier):
    """Sizes on a clean decimal grid, so that the design file reads back equal."""
    def mos(device):
        return replace(device, finger_width_um=round(device.finger_width_um, 3), length_um=round(device.length_um, 4))

    limiter = rectifier.limiter
    if limiter.shunt:
        limiter = replace(limiter, upper=replace(limiter.upper, length_um=round(limiter.upper.length_um, 3)),
                          lower=replace(limiter.lower, length_um=round(limiter.lower.length_um, 3)))
    limiter = replace(limiter, device=mos(limiter.device))
    if limiter.driven:
        for key, load in STAGES_OF_DRIVE:
            resistor = getattr(limiter, load)
            limiter = replace(limiter, **{key: mos(getattr(limiter, key)),
                                          load: replace(resistor, length_um=round(resistor.length_um, 3))})
    storage, output = rectifier.storage_capacitor, rectifier.output_capacitor
    return replace(rectifier, diode=mos(rectifier.diode), limiter=limiter,
                   storage_capacitor=replace(storage, width_um=round(storage.width_um, 3),
                                             length_um=round(storage.length_um, 3)),
                   output_capacitor=replace(output, width_um=round(output.width_um, 3),
                                            length_um=round(output.length_um, 3)))


# Runs of one candidate

def corner_body(corner, text):
    """The bench body with the kit sections and temperature of a corner."""
    process = corner.get("process")
    if process not in MOS_SECTIONS:
        raise SizerError(f"corner {corner.get('name')}: process {process!r} has no lv MOS section")
    passives = [PASSIVE_SECTIONS.get(corner.get(key)) for key in ("cap", "res")]
    if None in passives:
        raise SizerError(f"corner {corner.get('name')}: cap or res must be bcs or wcs")
    return with_sections(text, (f".lib cornerMOSlv.lib {MOS_SECTIONS[process]}\n.temp {corner['temp']}",
                                f".lib cornerCAP.lib cap_{passives[0]}", f".lib cornerRES.lib res_{passives[1]}",
                                f".lib cornerDIO.lib {DIODE_SECTIONS[process]}"))


def with_sections(text, lines):
    """The bench body with each of the kit's typical sections replaced by its lines."""
    for old, new in zip(KIT_LINES, lines):
        if text.count(old) != 1:
            raise SizerError(f"{BODY.name} holds '{old}' {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


def start_table(rectifier, table):
    """The model's start where it covers the block, else the generator's rough one."""
    try:
        return model.start_text(rectifier, model.start_values(rectifier, table, "tt"), "tt")
    except model.ModelError as error:
        return start_text(rectifier.start_names(), rectifier.start_rows(), [f"Rough start: {error}"])


def printed_number(deck, label, text):
    """A figure that a run printed, refused where it is not a finite number."""
    try:
        value = float(text)
    except ValueError:
        raise SizerError(f"{deck}: {label} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SizerError(f"{deck}: {label} = {text}")
    return value


def bench_figures(log, deck, devices):
    """The figures and the peaks of every MOS that one run printed, each exactly once."""
    figures, peaks = {}, {name: {} for name in PEAKS}
    for device, name, text in FIGURE_LINE.findall(log):
        if name not in FIGURES and name not in PEAKS:
            continue
        value = printed_number(deck, f"{device + '.' if device else ''}{name}", text)
        place = figures if not device else peaks.get(name)
        key = name if not device else device
        if place is None or key in place:
            raise SizerError(f"{deck}: {device + '.' if device else ''}{name} printed twice or out of place")
        place[key] = value
    if missing := [name for name in FIGURES if name not in figures]:
        raise SizerError(f"{deck}: no {', '.join(missing)}")

    # Source amplitude, which is the RFIN amplitude because the bench's source has no resistance
    amplitudes = SEARCH_LINE.findall(log)
    if len(amplitudes) != 1:
        raise SizerError(f"{deck}: {len(amplitudes)} search lines with the source amplitude, not one")
    try:
        figures["vp_v"] = float(amplitudes[0])
    except ValueError:
        raise SizerError(f"{deck}: vp = {amplitudes[0]!r} is not a number") from None
    if not math.isfinite(figures["vp_v"]):
        raise SizerError(f"{deck}: vp = {amplitudes[0]}")
    for name, values in peaks.items():
        if sorted(values) != sorted(devices):
            raise SizerError(f"{deck}: {name} printed for {', '.join(sorted(values)) or 'no device'}, "
                             f"not {', '.join(sorted(devices))}")
        device = max(values, key=values.get)
        figures[name] = values[device]
        figures[f"{name}_device"] = device
    return figures


def layout_area(rectifier, folder):
    """Draw the candidate with the layout generator and return its area in um2."""
    folder.mkdir(parents=True, exist_ok=True)
    design = folder / f"{rectifier.name}.toml"
    design.write_text(rectifier.design_text(["Candidate of allstagesizer size."]))
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(scratch),
                       KLAYOUT_PATH=str(Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.tech/klayout"))
    command = ["klayout", "-zz", "-r", str(LAYOUT), "-rd", f"design={design}",
               "-rd", f"gds={folder / 'layout.gds'}", "-rd", f"lef={folder / 'layout.lef'}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment, check=False)
    except OSError as error:
        raise SizerError(f"{design}: the layout build could not start ({error})") from None
    found = AREA_LINE.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1:
        reason = (result.stderr.strip().splitlines() or ["no area line"])[-1]
        raise SizerError(f"{design}: the layout build failed ({reason})")
    return float(found[0])


def point_deck(rectifier, folder, corner, pin_dbm, rload, cell, start, body):
    """The block's rect bench at one corner and condition, in a folder of its own under folder."""
    place = folder / f"{corner['name']}_{pin_dbm:+g}dbm_{rload:g}"
    place.mkdir(parents=True, exist_ok=True)
    corner_path = place / "body.sp"
    corner_path.write_text(corner_body(corner, body))
    deck = place / "rect.sp"
    lines = rectifier.bench_text(body=str(corner_path), cell=str(cell), start=str(start))
    deck.write_text(with_params(lines, {"pin_dbm": f"{pin_dbm:g}", "rload": f"{rload:g}"}))
    return deck


def run_points(rectifier, folder, specification, points, table, workers, cell=None, start=None):
    """Run the candidate's bench at each point, workers at a time, and return {point: figures}.
    The netlist is the schematic and the start table the model's unless cell or start name others."""
    folder.mkdir(parents=True, exist_ok=True)
    cell = cell or rectifier.write_schematic(folder / f"{rectifier.name}.spice")
    if start is None:
        start = folder / "start.sp"
        start.write_text(start_table(rectifier, table))
    body = BODY.read_text()
    decks = [point_deck(rectifier, folder, specification.corners[corner], pin_dbm, rload, cell, start, body)
             for corner, pin_dbm, rload in points]
    devices = [element.name.lower() for element in rectifier.mosfets()]
    runs = run_decks(decks, workers=workers, kit=True)
    found = {}
    for point, run in zip(points, runs):
        run.check()
        found[point] = bench_figures(run.log, run.deck, devices)
    return found


def judge(specification, figures, area):
    """The worst value of every row, its point and its violation, in the order of the rows."""
    judged = []
    for row in specification.rows:
        if row.figure == "area_um2":
            values = {("layout",): area}
        else:
            values = {point: found[row.figure] for point, found in figures.items() if point[1:] in row.conditions}
        if not values:
            judged.append((row, None, None, 0.0))
            continue
        point, value = row.worst(values)
        judged.append((row, point, value, row.violation(value)))
    return judged


# Study

class TrialFailed(RuntimeError):
    """A candidate that could not be drawn or simulated, recorded as a failed trial with its reason."""


@dataclass
class Search:
    """One study of a base design against its specification."""

    base: object
    specification: Specification
    table: object
    folder: Path
    workers: int = 1
    points: tuple = ()
    fixed: dict = None

    def __post_init__(self):
        self.space = Space(self.base, self.table, self.fixed)
        self.space.check_fixed()
        self.points = tuple(self.specification.points(self.points or None))

    def evaluate(self, rectifier, folder):
        """Area, bench figures and the judged rows of one candidate."""
        area = layout_area(rectifier, folder)
        figures = run_points(rectifier, folder, self.specification, self.points, self.table, self.workers)
        return area, figures, judge(self.specification, figures, area)

    def objective(self, trial):
        try:
            rectifier = self.space.suggest(trial)
        except (SizeError, SizerError) as error:
            trial.set_user_attr("failure", f"sizes: {error}")
            raise TrialFailed(str(error)) from None
        trial.set_user_attr("design", rectifier.design_text())

        # Screen a stage capacitor under its bound before any run
        margin = stage_margin(rectifier, self.table)
        trial.set_constraint(STAGE_BOUND, -margin)
        if margin < 0:
            import optuna

            trial.set_user_attr("screened", f"stage capacitor {rectifier.stage_capacitor.farad * 1e12:.3f} pF, "
                                            f"{100 * -margin:.2f} % under ten times its diodes")
            raise optuna.TrialPruned(trial.user_attrs["screened"])

        try:
            area, figures, judged = self.evaluate(rectifier, self.folder / f"trial_{trial.number:04d}")
        except (NgspiceError, SizerError, SizeError) as error:
            trial.set_user_attr("failure", str(error))
            raise TrialFailed(str(error)) from None
        worst = {row.name: [value, "/".join(str(part) for part in point) if point else None, violation]
                 for row, point, value, violation in judged}
        trial.set_user_attr("worst", worst)
        trial.set_user_attr("unjudged", [row.name for row, point, _, _ in judged if point is None])
        for row, _, _, violation in judged:
            trial.set_constraint(row.name, violation)
        pce, point, _ = worst[OBJECTIVE]
        if pce is None:
            raise TrialFailed(f"no {OBJECTIVE} point was run")
        return pce


def feasible(trial):
    values = trial.constraints
    return trial.state.name == "COMPLETE" and bool(values) and all(value <= 0 for value in values.values())


def progress(study, trial):
    """One line for each finished trial, with the count of feasible ones and the best so far."""
    trials = [item for item in study.get_trials(deepcopy=False) if item.state.is_finished()]
    good = [item for item in trials if feasible(item)]
    if trial.state.name == "COMPLETE":
        pce, point, _ = trial.user_attrs["worst"][OBJECTIVE]
        state = f"worst PCE {pce:.2f} % ({point}), {'feasible' if feasible(trial) else 'infeasible'}"
    elif trial.state.name == "PRUNED":
        state = f"screened: {trial.user_attrs.get('screened', 'no reason')}"
    else:
        state = f"failed: {trial.user_attrs.get('failure', 'no reason')}"
    best = max(good, key=lambda item: item.value, default=None)
    summary = f"best {best.value:.2f} % (trial {best.number})" if best else "none feasible yet"
    print(f"trial {trial.number}: {state} | {len(trials)} trials, {len(good)} feasible, {summary}", flush=True)


SAMPLERS = ("tpe", "random")


def open_study(name, storage, seed, sampler="tpe"):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.ERROR)
    if sampler not in SAMPLERS:
        raise SizerError(f"no sampler {sampler!r}; choose one of {', '.join(SAMPLERS)}")
    sampler = optuna.samplers.TPESampler(seed=seed) if sampler == "tpe" else optuna.samplers.RandomSampler(seed=seed)

    # Try again where another worker created the same tables or study at the same moment
    for attempt in range(STUDY_ATTEMPTS):
        try:
            return optuna.create_study(study_name=name, storage=storage, sampler=sampler, direction="maximize",
                                       load_if_exists=True)
        except Exception as error:
            if type(error).__name__ == "IntegrityError" and attempt < STUDY_ATTEMPTS - 1:
                continue
            raise SizerError(f"the storage {storage} cannot be opened ({type(error).__name__}: "
                             f"{str(error).splitlines()[0] if str(error) else 'no reason'})") from None


def run_study(search, study, trials, seed):
    """Enqueue the base design once, then run a count of trials."""
    study.enqueue_trial(search.space.params(search.base), skip_if_exists=True)
    study.set_user_attr("seed", seed)
    fixed = ", ".join(f"{name}={value}" for name, value in search.space.fixed.items())
    print(f"study {study.study_name}: {trials} trials of {search.base.name} at "
          f"{len(search.points)} points, {search.workers} runs at a time"
          f"{', fixed ' + fixed if fixed else ''}", flush=True)
    study.optimize(search.objective, n_trials=trials, catch=(TrialFailed,), callbacks=[progress])
    return study


def result_lines(search, trial):
    """The worst value of each row for a trial, and where its PCE stands against the bounds of a clamp."""
    lines = []
    for row in search.specification.rows:
        value, point, violation = trial.user_attrs["worst"][row.name]
        if point is None:
            lines.append(f"{row.name}: not run at these points")
            continue
        bound = " to ".join(f"{limit:g}" for limit in (row.low, row.high) if limit is not None)
        lines.append(f"{row.name}: {value:.4g} at {point} ({'met' if violation <= 0 else 'missed'}, "
                     f"{'at least' if row.high is None else 'at most' if row.low is None else 'within'} {bound})")
    pce = trial.user_attrs["worst"][OBJECTIVE][0]
    bodies = tomllib.loads(trial.user_attrs["design"])["diode"]["bodies"]
    isolated = "isolated" if "anode" in bodies else "bulk"
    lines.append(f"worst PCE {pce:.2f} % with {isolated} diodes, against the 30 % stretch row and the bounds "
                 f"of a clamp of about 27 % with bulk diodes and 36 % with isolated wells")
    return lines


def write_trials(search, study, path):
    """One row per trial: its state, its parameters and the worst value and point of every row."""
    trials = study.get_trials(deepcopy=False)
    params = sorted({name for trial in trials for name in trial.params})
    rows = [row.name for row in search.specification.rows]
    columns = ["trial", "state", "feasible", *params] + [f"{name}{part}" for name in rows
                                                         for part in ("", "_at")] + ["failure"]
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        for trial in trials:
            worst = trial.user_attrs.get("worst", {})
            line = [trial.number, trial.state.name, feasible(trial)] + [trial.params.get(name, "") for name in params]
            for name in rows:
                value, point, _ = worst.get(name, (None, None, None))
                line += ["" if value is None else f"{value:.6g}", point or ""]
            writer.writerow(line + [trial.user_attrs.get("failure") or trial.user_attrs.get("screened", "")])
    print(f"wrote {path}", flush=True)


def miss_order(trial):
    """Fewest rows missed first, then the least sum of their relative excesses.

    A row that no trial can meet (the PCE row of one stage) then never buys a miss of another.
    """
    excesses = [value for value in trial.constraints.values() if value > 0]
    return len(excesses), sum(excesses)


def write_best(search, study, folder):
    """Write the best feasible trial's sizes, or the least violating trial's, and say which."""
    done = [trial for trial in study.get_trials(deepcopy=False) if trial.state.name == "COMPLETE"]
    good = [trial for trial in done if feasible(trial)]
    seed = study.user_attrs.get("seed")
    if good:
        best, feasible_found = study.best_trial, True
    elif done:
        best = min(done, key=miss_order)
        feasible_found = False
    else:
        print("no trial completed, so no sizes are written", flush=True)
        return None, False
    name = search.base.name
    best_design = from_table(tomllib.loads(best.user_attrs["design"]))
    if best_design.isolated and (ROOT / "signoff" / f"{name}.toml").is_file():
        raise SizerError(f"trial {best.number} puts {', '.join(best_design.isolated)} in isolated p-wells, and "
                         f"{name} has a sign-off configuration, signoff/{name}.toml, which cannot judge an isolbox; "
                         f"hold every body on VSS with --fix d2_body=VSS and so on")
    path = folder / (f"{name}.toml" if feasible_found else f"{name}.infeasible.toml")
    header = [f"Written by allstagesizer size: study {study.study_name}, trial {best.number}, seed {seed}, "
              f"{len(done)} completed trials, {len(good)} feasible."]
    header += ["Every judged row is met." if feasible_found else "No trial met every row; these sizes miss least."]
    if search.space.fixed:
        header.append("Fixed by the search: " + ", ".join(f"{key}={value}" for key, value in search.space.fixed.items()))
    header += [f"Not judged by the search: {name_} ({why})" for name_, why in search.specification.left_out]
    if best.user_attrs.get("unjudged"):
        header.append(f"Not run at the points of this study: {', '.join(best.user_attrs['unjudged'])}")
    path.write_text(best_design.design_text(header))
    print(f"wrote {path}", flush=True)
    for line in result_lines(search, best):
        print(f"  {line}", flush=True)
    return path, feasible_found
