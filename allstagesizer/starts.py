# Start tables of the rect bench

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from .rectifier import condition_test

# Conditions of the specification, as (pin_dbm, rload)
CONDITIONS = ((0, 10e3), (-10, 100e3), (3, 10e3), (3, 100e3))

# The kit's corner sections differ in this parameter, which the bench reads to tell its corner
CORNER_KEY = "sg13g2_lv_nmos_ctl"
KIT_MOS_LIB = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

# The start line that the rect bench prints after its search, and its pairs of node and value
START_LINE = re.compile(r"^s_start (.*)$", re.MULTILINE)
START_PAIR = re.compile(r"(\S+) = (\S+)(?=\s|$)")

TEMPLATES = Environment(loader=FileSystemLoader(Path(__file__).parent / "templates"), undefined=StrictUndefined,
                        trim_blocks=True, keep_trailing_newline=True)


def _entry_value(value):
    # Wrap a negative value, because compose reads "27 -10" as a subtraction
    text = f"{value:.6g}"
    return f"({text})" if text.startswith("-") else text


TEMPLATES.filters["entry"] = _entry_value
TEMPLATES.globals["condition_test"] = condition_test


@dataclass(frozen=True)
class CornerStart:
    """Start rows measured at one corner, one row per condition of CONDITIONS.

    key is the kit's CORNER_KEY in the corner's MOS section and temp its temperature in C,
    which together tell the bench which corner it runs at.
    """

    name: str
    key: float
    temp: float
    rows: tuple


def kit_key(process, root=None):
    """The kit's CORNER_KEY in the lv MOS section of a process (mos_tt for tt)."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the kit's corner sections cannot be read")
    path = Path(root) / KIT_MOS_LIB
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: not readable ({error.strerror})") from None
    section = re.search(rf"^\.LIB mos_{re.escape(process)}\s*$(.*?)^\.ENDL", text,
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not section:
        raise ValueError(f"{path}: no section mos_{process}")
    found = re.findall(rf"^\s*\.param\s+{CORNER_KEY}\s*=\s*(\S+)\s*$", section.group(1), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path}: section mos_{process} sets {CORNER_KEY} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"{path}: {CORNER_KEY} = {found[0]!r} in mos_{process} is not a number") from None


def _check_rows(names, rows):
    if len(rows) != len(CONDITIONS) or any(len(row) != len(names) for row in rows):
        raise ValueError(f"a start table needs {len(CONDITIONS)} rows of {len(names)} values")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for row in rows for value in row):
        raise ValueError("a start table holds finite numbers only")


def start_text(names, rows, header, corners=()):
    """The start table for the four conditions, with a fallback scaled from the first row.

    names are the start values, vp and vout first and then the block's inner nodes. Each row
    holds one value per name, in the order of CONDITIONS, and header is a list of comment
    lines that say where the rows came from. corners, when given, are CornerStart entries that
    the bench takes at their own corner, before the rows.
    """
    if len(names) < 2 or names[:2] != ["vp", "vout"]:
        raise ValueError("a start table begins with vp and vout")
    _check_rows(names, rows)
    keys = set()
    for corner in corners:
        _check_rows(names, corner.rows)
        if (corner.key, corner.temp) in keys:
            raise ValueError(f"corner {corner.name} has the key and temperature of another corner")
        keys.add((corner.key, corner.temp))

    base, vout_most = rows[0], max(row[1] for row in rows)
    fallbacks = [f"min(max({base[0]:.6g}*pow(10, pin_dbm/20), vp_floor), vp_cap)"]
    fallbacks += [f"{value:.6g}*start_scale" for value in base[1:]]
    params = []
    for column, name in enumerate(names):
        choice = fallbacks[column]
        for index in reversed(range(len(CONDITIONS))):
            choice = f"start_{index} ? {rows[index][column]:.6g} : {choice}"
        params.append((name, choice))
    entries = [[corner.key, corner.temp, pin_dbm, rload, *row]
               for corner in corners for (pin_dbm, rload), row in zip(CONDITIONS, corner.rows)]
    return TEMPLATES.get_template("start.sp.j2").render(
        header=header, conditions=list(enumerate(CONDITIONS)), scale_first=CONDITIONS[0][1],
        scale_most=vout_most / base[1], params=params, names=names, entries=entries, corner_key=CORNER_KEY,
        width=4 + len(names))


def number(text, label, name):
    """A finite number, or a refusal that names the run and the value."""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise RuntimeError(f"{label}: {name} = {text!r} is not a number")
    return value


def start_values(log, names, label):
    """The start values of one run, in the order of names, from its s_start line."""
    lines = START_LINE.findall(log)
    if len(lines) != 1:
        raise RuntimeError(f"{label}: the run printed {len(lines)} start lines, not one")
    found = {}
    for node, value in START_PAIR.findall(lines[0]):
        name = node.removeprefix("xdut.")
        if name in found:
            raise RuntimeError(f"{label}: the start line names {name} twice")
        found[name] = number(value, label, name)
    if list(found) != names:
        raise RuntimeError(f"{label}: the start line names {', '.join(found) or 'nothing'}, "
                           f"not {', '.join(names)}")
    return [found[name] for name in names]
