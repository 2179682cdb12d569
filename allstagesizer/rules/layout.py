# Reading a built layout with the kit's layer table

import functools
import json
import math
import os
import xml.etree.ElementTree as xml
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class CheckError(RuntimeError):
    """An input that the check cannot read, which fails the check."""


@dataclass
class Report:
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def run(steps, report, *arguments):
    """Run a check's steps into its report, where an input that cannot be read becomes a failure."""
    try:
        steps(*arguments, report)
    except CheckError as error:
        report.failures.append(str(error))
    return report


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's layer table and rules cannot be read")
    return Path(root) / relative


def stamp(path, table):
    """The modification time and size of a kit file, which key its parsed copy."""
    try:
        status = path.stat()
    except FileNotFoundError:
        raise CheckError(f"the kit's {table} {path} is missing") from None
    return status.st_mtime_ns, status.st_size


def layer_table():
    """Every layer of the kit's KLayout layer properties, as "Activ.drawing": (1, 0)."""
    path = kit_file(LAYER_TABLE)
    return dict(parsed_layers(path, *stamp(path, "layer table")))


@functools.lru_cache(maxsize=8)
def parsed_layers(path, modified, size):
    try:
        root = xml.parse(path).getroot()
    except FileNotFoundError:
        raise CheckError(f"the kit's layer table {path} is missing") from None
    except xml.ParseError as error:
        raise CheckError(f"the kit's layer table {path} cannot be read ({error})") from None

    table = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        try:
            number, datatype = (int(part) for part in source.split("@")[0].split("/"))
        except ValueError:
            raise CheckError(f"the kit's layer table {path} gives {name} the source {source!r}, "
                             "not a layer/datatype pair") from None
        table[name] = (number, datatype)
    if not table:
        raise CheckError(f"the kit's layer table {path} names no layer")
    return table


def kit_layers(names, purpose="drawing"):
    """GDS layer and datatype of each named layer for one purpose, from the kit's layer table."""
    table = layer_table()
    missing = [name for name in names if f"{name}.{purpose}" not in table]
    if missing:
        raise CheckError(f"the kit's layer table {kit_file(LAYER_TABLE)} has no "
                         + ", ".join(f"{name}.{purpose}" for name in missing))
    return {name: table[f"{name}.{purpose}"] for name in names}


def kit_rule(name):
    """A value of the kit's DRC deck by its rule name (LU.b, M1.e_w) in um."""
    path = kit_file(RULE_TABLE)
    rules = parsed_rules(path, *stamp(path, "rule table"))
    value = rules.get(name.replace(".", "_")) if isinstance(rules, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"the kit's rule table {path} gives no value in um for {name}")
    return float(value)


@functools.lru_cache(maxsize=8)
def parsed_rules(path, modified, size):
    try:
        return json.loads(path.read_text())["drc_rules"]
    except FileNotFoundError:
        raise CheckError(f"the kit's rule table {path} is missing") from None
    except (ValueError, KeyError, TypeError):
        raise CheckError(f"the kit's rule table {path} holds no drc_rules table") from None


def read_gds(path, name=None):
    """The layout and its one top cell, which must carry the design's name when one is given."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: the GDS cannot be read ({error})") from None
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1 or (name is not None and tops != [name]):
        expected = f"the design's {name}" if name else "one top cell"
        raise CheckError(f"{path}: the top cells are {', '.join(tops) or 'none'}, not {expected} alone")
    return layout, layout.top_cell()


def flat(layout, top, layers):
    """Every shape of each layer under the top cell as one merged region; a layer with no shapes is empty."""
    found = {}
    for name, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        found[name] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    return found


def position(box, layout):
    """The lower left corner of a box in um, for messages."""
    return f"({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) um"
