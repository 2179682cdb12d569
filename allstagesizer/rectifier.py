# Dickson rectifier and its views

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .devices import MimCapacitor, Mosfet, RppdResistor, SizeError, check_kit

FORMS = ("divider", "stack")
PORTS = ("RFIN", "VOUT", "VSS")
TEMPLATES = Path(__file__).parent / "templates"


@dataclass(frozen=True)
class Element:
    """One kit device of the block, with its nets in the model's port order."""

    name: str
    device: object
    nets: tuple
    role: str

    @property
    def kind(self):
        return self.device.model


@dataclass(frozen=True)
class Limiter:
    """A shunt at VOUT: one NMOS whose gate sits on an rppd divider, or a stack of diode-connected NMOS."""

    form: str
    device: Mosfet
    upper: RppdResistor = None
    lower: RppdResistor = None
    count: int = 1

    def check(self):
        if self.form not in FORMS:
            raise SizeError(f"limiter: form must be one of {', '.join(FORMS)}, not {self.form!r}")
        self.device.check("limiter device")
        if self.form == "divider":
            if self.upper is None or self.lower is None:
                raise SizeError("limiter: the divider form needs [limiter.upper] and [limiter.lower]")
            self.upper.check("limiter upper resistor")
            self.lower.check("limiter lower resistor")
        elif not isinstance(self.count, int) or isinstance(self.count, bool) or not 1 <= self.count <= 4:
            raise SizeError(f"limiter: the stack form needs a count of 1 to 4, not {self.count!r}")

    @property
    def ratio(self):
        """Gate voltage over VOUT for the divider form."""
        return self.lower.ohm / (self.upper.ohm + self.lower.ohm)


@dataclass(frozen=True)
class Rectifier:
    name: str
    kit: str
    stages: int
    diode: Mosfet
    stage_capacitor: MimCapacitor
    storage_capacitor: MimCapacitor
    output_capacitor: MimCapacitor
    limiter: Limiter
    source: str = field(default="", compare=False)

    def check(self):
        check_kit(self.kit)
        if not self.name.isidentifier():
            raise SizeError(f"the name {self.name!r} is not a plain cell name")
        if not isinstance(self.stages, int) or isinstance(self.stages, bool) or not 1 <= self.stages <= 6:
            raise SizeError(f"stages must be a whole number from 1 to 6, not {self.stages!r}")
        self.diode.check("diode")
        self.stage_capacitor.check("stage capacitor")
        self.storage_capacitor.check("storage capacitor")
        self.output_capacitor.check("output capacitor")
        self.limiter.check()
        return self

    @property
    def chain(self):
        """Nodes of the diode chain from VSS to VOUT."""
        return ["VSS", *(f"n{index}" for index in range(1, 2 * self.stages)), "VOUT"]

    @property
    def inner_nodes(self):
        nodes = self.chain[1:-1]
        if self.limiter.form == "divider":
            return nodes + ["lg"]
        return nodes + [f"ls{index}" for index in range(1, self.limiter.count)]

    def elements(self):
        chain, found = self.chain, []

        # diodes, gate on drain
        for index, (anode, cathode) in enumerate(zip(chain, chain[1:]), start=1):
            found.append(Element(f"D{index}", self.diode, (anode, anode, cathode, "VSS"), "diode"))

        # capacitors, top plate first
        for node in chain[1:-1]:
            number = int(node[1:])
            capacitor, other, role = ((self.stage_capacitor, "RFIN", "stage") if number % 2
                                      else (self.storage_capacitor, "VSS", "storage"))
            found += self._units(f"C{number}", capacitor, node, other, role)
        found += self._units("COUT", self.output_capacitor, "VOUT", "VSS", "output")

        # limiter
        limiter = self.limiter
        if limiter.form == "divider":
            found.append(Element("RU", limiter.upper, ("VOUT", "lg", "VSS"), "limiter"))
            found.append(Element("RL", limiter.lower, ("lg", "VSS", "VSS"), "limiter"))
            found.append(Element("ML1", limiter.device, ("VOUT", "lg", "VSS", "VSS"), "limiter"))
        else:
            nodes = ["VOUT", *(f"ls{index}" for index in range(1, limiter.count)), "VSS"]
            for index, (upper, lower) in enumerate(zip(nodes, nodes[1:]), start=1):
                found.append(Element(f"ML{index}", limiter.device, (upper, upper, lower, "VSS"), "limiter"))
        return found

    @staticmethod
    def _units(name, capacitor, top, bottom, role):
        if capacitor.units == 1:
            return [Element(name, capacitor, (top, bottom), role)]
        return [Element(f"{name}_{unit}", capacitor, (top, bottom), role) for unit in range(1, capacitor.units + 1)]

    def mosfets(self):
        return [element for element in self.elements() if element.kind == "sg13_lv_nmos"]

    def write_schematic(self, path):
        import jinja2

        environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), keep_trailing_newline=True,
                                         undefined=jinja2.StrictUndefined)
        text = environment.get_template("rectifier.spice.j2").render(rectifier=self, ports=PORTS, design_file=Path(self.source).name or "(none)")
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
        return path


def _section(table, key, what):
    if key not in table:
        raise SizeError(f"{what}: the table [{key}] is missing")
    if not isinstance(table[key], dict):
        raise SizeError(f"{what}: [{key}] must be a table")
    return table[key]


def _build(kind, table, what, optional=()):
    names = {name for name in kind.__dataclass_fields__ if name != "model"}
    if unknown := set(table) - names:
        raise SizeError(f"{what}: unknown key {', '.join(sorted(unknown))}")
    if missing := names - set(table) - set(optional):
        raise SizeError(f"{what}: missing {', '.join(sorted(missing))}")
    return kind(**table)


def from_table(table, source=""):
    what = source or "design"
    known = {"name", "kit", "stages", "diode", "stage_capacitor", "storage_capacitor", "output_capacitor", "limiter"}
    if unknown := set(table) - known:
        raise SizeError(f"{what}: unknown key {', '.join(sorted(unknown))}")
    for key in ("name", "kit", "stages"):
        if key not in table:
            raise SizeError(f"{what}: {key} is missing")
    check_kit(table["kit"])
    limiter_table = dict(_section(table, "limiter", what))
    limiter = Limiter(
        form=limiter_table.pop("form", None),
        device=_build(Mosfet, _section(limiter_table, "device", what), "limiter device"),
        upper=_build(RppdResistor, limiter_table.pop("upper"), "limiter upper", ("bends",)) if "upper" in limiter_table else None,
        lower=_build(RppdResistor, limiter_table.pop("lower"), "limiter lower", ("bends",)) if "lower" in limiter_table else None,
        count=limiter_table.pop("count", 1),
    )
    limiter_table.pop("device")
    if limiter_table:
        raise SizeError(f"{what}: unknown key in [limiter]: {', '.join(sorted(limiter_table))}")
    return Rectifier(
        name=table["name"],
        kit=table["kit"],
        stages=table["stages"],
        diode=_build(Mosfet, _section(table, "diode", what), "diode"),
        stage_capacitor=_build(MimCapacitor, _section(table, "stage_capacitor", what), "stage capacitor", ("units",)),
        storage_capacitor=_build(MimCapacitor, _section(table, "storage_capacitor", what), "storage capacitor", ("units",)),
        output_capacitor=_build(MimCapacitor, _section(table, "output_capacitor", what), "output capacitor", ("units",)),
        limiter=limiter,
        source=source,
    ).check()


def load(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}") from None
    return from_table(table, str(path))
