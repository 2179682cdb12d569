# Dickson rectifier and its views

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .devices import IsolatedWell, MimCapacitor, Mosfet, RppdResistor, SizeError, check_kit

FORMS = ("shunt_vout", "shunt_n1", "stack", "driven_n1")
FORM_KEYS = {
    "shunt_vout": {"form", "device", "upper", "lower"},
    "shunt_n1": {"form", "device", "upper", "lower"},
    "stack": {"form", "device", "count"},
    "driven_n1": {"form", "device", "upper", "lower", "sense", "inverter", "sense_load", "inverter_load"},
}

# Forms whose sense sits on an rppd divider from VOUT
DIVIDED = ("shunt_vout", "shunt_n1", "driven_n1")

# Sense and inverter stages of the driven form, each an NMOS with its rppd load
STAGES_OF_DRIVE = (("sense", "sense_load"), ("inverter", "inverter_load"))
BODIES = ("VSS", "anode")
STAGES = range(1, 7)

# The PCE that the rough start table assumes at every condition
ROUGH_PCE = 0.03
PORTS = ("RFIN", "VOUT", "VSS")
TEMPLATES = Path(__file__).parent / "templates"

# Search settings of the driven limiter's bench runs (Sizer, "Fifth step: the driven limiter's restart").
# Its absorbed power rises as the 22nd to 23rd power of the amplitude at the clamp (mismatch samples
# at tt, 0 dBm, 10 kOhm), against the bench's first guess of 4.5, so a step from a run within twice
# its target power (the bench's near_ratio) takes a slope of 20. A planted fault far from its target
# still climbs with the bench's 4.5. At +3 dBm into 10 kOhm its loop still rings after the restart:
# runs with a lead of one output time constant read as unsettled at four corners and with a lead of
# two at cold, where a lead of three landed in one run; only that condition takes the longer lead.
DRIVEN_SLOPE_NEAR = 20
DRIVEN_STRESS_LEAD_TAU = 3
DRIVEN_STRESS_CONDITION = (3, 10e3)

# Frequency and diode resistance behind the output resistance estimate of the bench's run length
RF_HZ = 2.45e9
DIODE_OHM_UM = 64.5e3

# Why each isolating n-well sits on its diode's cathode
WELL_REASON = ("each isolating n-well sits on its diode's cathode, so its junction to the p-well lies across "
               "the diode in the diode's own direction and its junction to the substrate is reversed "
               "wherever the cathode lies above VSS")


def condition_test(pin_dbm, rload):
    """The bench's test of whether a run is at one condition, as an expression of pin_dbm and rload.

    The start table selects its rows by it, and a block's bench lines their settings of one condition.
    """
    return f"abs(pin_dbm - ({pin_dbm:g})) < 0.01 && abs(rload/{rload:g} - 1) < 0.001"


@dataclass(frozen=True)
class Element:
    """One kit device of the block, with its nets in the model's port order."""

    name: str
    device: object
    nets: tuple
    role: str
    rf: bool = True

    @property
    def kind(self):
        return self.device.model

    def spice(self):
        """The instance parameters, the MOS with or without the kit's RF model."""
        return self.device.spice(self.rf) if self.kind == "sg13_lv_nmos" else self.device.spice()


@dataclass(frozen=True)
class Limiter:
    """A shunt NMOS at VOUT or at n1 whose gate sits on an rppd divider from VOUT, a shunt at n1 whose
    gate is driven from that divider through a sense stage and an inverter, or a stack of
    diode-connected NMOS from VOUT to VSS."""

    form: str
    device: Mosfet
    upper: RppdResistor = None
    lower: RppdResistor = None
    count: int = 1
    sense: Mosfet = None
    inverter: Mosfet = None
    sense_load: RppdResistor = None
    inverter_load: RppdResistor = None

    def check(self):
        if self.form not in FORMS:
            raise SizeError(f"limiter: form must be one of {', '.join(FORMS)}, not {self.form!r}")
        self.device.check("limiter.device")
        if self.form in DIVIDED:
            if self.upper is None or self.lower is None:
                raise SizeError(f"limiter: the {self.form} form needs [limiter.upper] and [limiter.lower]")
            self.upper.check("limiter.upper")
            self.lower.check("limiter.lower")
        if self.driven:
            for keys in STAGES_OF_DRIVE:
                if any(getattr(self, key) is None for key in keys):
                    raise SizeError(f"limiter: the {self.form} form needs "
                                    + " and ".join(f"[limiter.{key}]" for key in keys))
                device, load = (getattr(self, key) for key in keys)
                device.check(f"limiter.{keys[0]}")
                load.check(f"limiter.{keys[1]}")
        if self.form == "stack" and (not isinstance(self.count, int) or isinstance(self.count, bool)
                                     or not 1 <= self.count <= 4):
            raise SizeError(f"limiter: the stack form needs a count of 1 to 4, not {self.count!r}")

    @property
    def shunt(self):
        """The forms with a divider from VOUT."""
        return self.form in DIVIDED

    @property
    def driven(self):
        return self.form == "driven_n1"

    @property
    def ratio(self):
        """Divider tap voltage over VOUT."""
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
    bodies: tuple = None
    source: str = field(default="", compare=False)

    def __post_init__(self):
        if self.bodies is None and isinstance(self.stages, int) and self.stages in STAGES:
            object.__setattr__(self, "bodies", ("VSS",) * (2 * self.stages))

    def check(self):
        check_kit(self.kit)
        if not isinstance(self.name, str):
            raise SizeError(f"name must be a string, not {self.name!r}")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", self.name):
            raise SizeError(f"name {self.name!r} is not a plain cell name of ASCII letters, digits and _")
        if not isinstance(self.stages, int) or isinstance(self.stages, bool) or self.stages not in STAGES:
            raise SizeError(f"stages must be a whole number from {STAGES[0]} to {STAGES[-1]}, not {self.stages!r}")
        self.diode.check("diode")
        if not isinstance(self.bodies, tuple) or len(self.bodies) != 2 * self.stages:
            raise SizeError(f"diode: bodies must list {2 * self.stages} entries, one a diode, not {self.bodies!r}")
        for index, body in enumerate(self.bodies, start=1):
            if body not in BODIES:
                raise SizeError(f"diode: the body of D{index} must be one of {', '.join(BODIES)}, not {body!r}")
        self.stage_capacitor.check("stage_capacitor")
        self.storage_capacitor.check("storage_capacitor")
        self.output_capacitor.check("output_capacitor")
        self.limiter.check()
        return self

    @property
    def chain(self):
        """Nodes of the diode chain from VSS to VOUT."""
        return ["VSS", *(f"n{index}" for index in range(1, 2 * self.stages)), "VOUT"]

    @property
    def limiter_nodes(self):
        if self.limiter.driven:
            return ["lg", "ls", "la"]
        if self.limiter.shunt:
            return ["lg"]
        return [f"ls{index}" for index in range(1, self.limiter.count)]

    @property
    def inner_nodes(self):
        """Every node of the block that is not a port, each labelled in the layout, probed by the bench and
        pre-charged and restarted from by it.

        A driven limiter restarts from its own nodes too. Left to the initial solution, its gate took 1.5 to
        3 output time constants to return after each restart, and the shunt's current, which sets the
        absorbed power at the clamp, with it (Sizer, "Fifth step: the driven limiter's restart").
        """
        return self.chain[1:-1] + self.limiter_nodes

    @property
    def feed(self):
        """Node that supplies the driven limiter's stages: n2, which sits near Vout/n, or VOUT in one stage."""
        return self.chain[2]

    @property
    def isolated(self):
        """Names of the diodes in isolated p-wells."""
        return [f"D{index}" for index, body in enumerate(self.bodies, start=1) if body == "anode"]

    def elements(self):
        chain, found = self.chain, []

        # diodes, gate on drain, body on VSS or on the anode
        for index, (anode, cathode) in enumerate(zip(chain, chain[1:]), start=1):
            body = anode if self.bodies[index - 1] == "anode" else "VSS"
            found.append(Element(f"D{index}", self.diode, (anode, anode, cathode, body), "diode"))

        # isolated p-wells, in the isolbox order isosub, NWell, substrate
        if self.isolated:
            well = IsolatedWell.around(self.diode)
            for index, (anode, cathode) in enumerate(zip(chain, chain[1:]), start=1):
                if self.bodies[index - 1] == "anode":
                    found.append(Element(f"ISO{index}", well, (anode, cathode, "VSS"), "well"))

        # capacitors, top plate first
        for node in chain[1:-1]:
            number = int(node[1:])
            capacitor, other, role = ((self.stage_capacitor, "RFIN", "stage") if number % 2
                                      else (self.storage_capacitor, "VSS", "storage"))
            found += self._units(f"C{number}", capacitor, node, other, role)
        found += self._units("COUT", self.output_capacitor, "VOUT", "VSS", "output")

        # limiter
        limiter = self.limiter
        if limiter.driven:
            # divider, then the sense stage and the inverter, both loaded from the feed node
            feed = self.feed
            found.append(Element("RU", limiter.upper, ("VOUT", "ls", "VSS"), "limiter"))
            found.append(Element("RL", limiter.lower, ("ls", "VSS", "VSS"), "limiter"))
            found.append(Element("RA", limiter.sense_load, (feed, "la", "VSS"), "limiter"))
            found.append(Element("RB", limiter.inverter_load, (feed, "lg", "VSS"), "limiter"))
            found.append(Element("ML1", limiter.device, ("n1", "lg", "VSS", "VSS"), "limiter"))
            # The sense stage and inverter carry the loop's slow signal. Under the RF model their
            # small gates collapsed ngspice's first time step after a restart, so they run without it.
            found.append(Element("ML2", limiter.sense, ("la", "ls", "VSS", "VSS"), "limiter", rf=False))
            found.append(Element("ML3", limiter.inverter, ("lg", "la", "VSS", "VSS"), "limiter", rf=False))
        elif limiter.shunt:
            drain = "VOUT" if limiter.form == "shunt_vout" else "n1"
            found.append(Element("RU", limiter.upper, ("VOUT", "lg", "VSS"), "limiter"))
            found.append(Element("RL", limiter.lower, ("lg", "VSS", "VSS"), "limiter"))
            found.append(Element("ML1", limiter.device, (drain, "lg", "VSS", "VSS"), "limiter"))
        else:
            nodes = ["VOUT", *self.limiter_nodes, "VSS"]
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

    @property
    def search_lines(self):
        """Settings of the bench's search that the block needs beyond the shared body's, as
        (comment, name, value) with value as the bench's expression, or an empty list."""
        if not self.limiter.driven:
            return []
        pin_dbm, rload = DRIVEN_STRESS_CONDITION
        return [("The power rises steeply with the amplitude near the clamp", "slope_near", f"{DRIVEN_SLOPE_NEAR:g}"),
                ("The loop rings after a restart at the stress condition", "lead_tau",
                 f"{{{condition_test(pin_dbm, rload)} ? {DRIVEN_STRESS_LEAD_TAU:g} : 1}}")]

    @property
    def output_resistance_ohm(self):
        """Estimate of the output resistance that sets the bench's run length.

        Each stage adds the charge-pump resistance 1/(f C) of its stage capacitor and two diodes.
        The diode term gives the 3 kOhm that the first landing used for dickson2.
        """
        pump = 1 / (RF_HZ * self.stage_capacitor.farad)
        return self.stages * (pump + 2 * DIODE_OHM_UM / self.diode.width_um)

    def _render(self, template, **values):
        import jinja2

        environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), keep_trailing_newline=True,
                                         undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
        return environment.get_template(template).render(rectifier=self, **values)

    @property
    def design_file(self):
        """The design file as its folder and name, which reads the same from any working folder."""
        if not self.source:
            return "(none)"
        path = Path(self.source)
        return f"{path.parent.name}/{path.name}" if path.parent.name else path.name

    def design_text(self, header=()):
        """The design file of these sizes, which load reads back into an equal Rectifier."""
        return self._render("design.toml.j2", header=list(header), number=_number)

    def schematic_text(self):
        return self._render("rectifier.spice.j2", ports=PORTS, well_reason=WELL_REASON)

    def bench_text(self, body="../rect.sp", cell=None, start="start.sp"):
        """The rect bench of this block: its own lines around the shared body of benches/rect.sp."""
        cell = cell or f"../../cells/{self.name}.spice"
        windows, peaks = self.peaks()
        return self._render("rect.sp.j2", body=body, cell=cell, start=start, windows=windows, peaks=peaks,
                            farad=f"{self.output_capacitor.farad * 1e12:.4g}p",
                            ohm=f"{self.output_resistance_ohm:.4g}")

    def peaks(self):
        """The bench's window vectors by net, and for each MOS the expression of each peak.

        VSS is the bench's ground and needs no window.
        """
        mosfets = self.mosfets()
        nets = list(dict.fromkeys(net for element in mosfets for net in element.nets if net != "VSS"))
        windows = [(net.lower(), f"v({net.lower()})" if net in PORTS else f"v(xdut.{net})") for net in nets]

        def peak(first, second):
            if first == second:
                return "0"
            terms = [f"p_{net.lower()}" for net in (first, second) if net != "VSS"]
            return f"vecmax(abs({' - '.join(terms)}))"

        found = []
        for element in mosfets:
            drain, gate, source, body = element.nets
            found.append((element.name.lower(), {
                "vds": peak(drain, source), "vgs": peak(gate, source), "vgd": peak(gate, drain),
                "vsb": peak(source, body), "vdb": peak(drain, body), "vgb": peak(gate, body)}))
        return windows, found

    def write_schematic(self, path):
        return _write(path, self.schematic_text())

    def write_bench(self, path, **where):
        return _write(path, self.bench_text(**where))

    def start_rows(self):
        """A rough start for the bench's search at each condition, from a lossy chain, as [vp, vout, nodes...].

        A start table measured by benches/refresh_start.py replaces it.
        """
        from .starts import CONDITIONS

        # Err low, because the output charges through the chain in tens of periods but
        # discharges only through the load, which takes thousands at 100 kOhm. A PCE of
        # 3 % errs low at -10 dBm too, where one stage lands near 4 %.
        rows, count = [], 2 * self.stages
        for pin_dbm, rload in CONDITIONS:
            power = 1e-3 * 10 ** (pin_dbm / 10)
            vout = min(math.sqrt(ROUGH_PCE * power * rload), 0.5 * count)
            vp = vout / count + 0.5
            nodes = [vout * index / count for index in range(1, count)]
            if self.limiter.driven:
                # shunt off, sense gate on the divider, sense drain at the feed node
                nodes += [0.0, self.limiter.ratio * vout, nodes[1] if self.stages > 1 else vout]
            elif self.limiter.shunt:
                nodes.append(self.limiter.ratio * vout)
            elif not self.limiter.shunt:
                nodes += [vout * (self.limiter.count - index) / self.limiter.count
                          for index in range(1, self.limiter.count)]
            rows.append([vp, vout, *nodes])
        return rows

    def start_names(self):
        return ["vp", "vout", *self.inner_nodes]


def _number(value):
    """A size as TOML, with the fewest digits that read back equal."""
    text = repr(float(value))
    return text if "e" not in text else f"{value:.6f}".rstrip("0")


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def _section(table, key, parent=""):
    name = f"{parent}.{key}" if parent else key
    if key not in table:
        raise SizeError(f"the table [{name}] is missing")
    if not isinstance(table[key], dict):
        raise SizeError(f"[{name}] must be a table")
    return table[key]


def _build(kind, table, what, optional=()):
    names = {name for name in kind.__dataclass_fields__ if name != "model"}
    if unknown := set(table) - names:
        raise SizeError(f"{what}: unknown key {', '.join(sorted(unknown))}")
    if missing := names - set(table) - set(optional):
        raise SizeError(f"{what}: missing {', '.join(sorted(missing))}")
    return kind(**table)


def _limiter(table):
    limiter = _section(table, "limiter")
    form = limiter.get("form")
    if form not in FORMS:
        raise SizeError(f"limiter: form must be one of {', '.join(FORMS)}, not {form!r}")
    if foreign := set(limiter) - FORM_KEYS[form]:
        others = {key for keys in FORM_KEYS.values() for key in keys}
        words = [f"{key} (not a key of the {form} form)" if key in others else f"{key} (unknown)"
                 for key in sorted(foreign)]
        raise SizeError(f"limiter: the table holds {', '.join(words)}")
    shunt = form in DIVIDED

    def part(kind, key, optional=()):
        return _build(kind, _section(limiter, key, "limiter"), f"limiter.{key}", optional)

    driven = {}
    if form == "driven_n1":
        for device, load in STAGES_OF_DRIVE:
            driven[device] = part(Mosfet, device)
            driven[load] = part(RppdResistor, load, ("bends",))
    return Limiter(
        form=form,
        device=part(Mosfet, "device"),
        upper=part(RppdResistor, "upper", ("bends",)) if shunt else None,
        lower=part(RppdResistor, "lower", ("bends",)) if shunt else None,
        count=limiter.get("count", 1),
        **driven,
    )


def from_table(table, source=""):
    """The rectifier of a parsed design file. Its messages name the key, and load adds the file."""
    known = {"name", "kit", "stages", "diode", "stage_capacitor", "storage_capacitor", "output_capacitor", "limiter"}
    if unknown := set(table) - known:
        raise SizeError(f"unknown key {', '.join(sorted(unknown))}")
    for key in ("name", "kit", "stages"):
        if key not in table:
            raise SizeError(f"{key} is missing")
    check_kit(table["kit"])
    diode = dict(_section(table, "diode"))
    bodies = diode.pop("bodies", None)
    if bodies is not None and not isinstance(bodies, list):
        raise SizeError(f"diode: bodies must be a list, not {bodies!r}")
    return Rectifier(
        name=table["name"],
        kit=table["kit"],
        stages=table["stages"],
        diode=_build(Mosfet, diode, "diode"),
        stage_capacitor=_build(MimCapacitor, _section(table, "stage_capacitor"), "stage_capacitor", ("units",)),
        storage_capacitor=_build(MimCapacitor, _section(table, "storage_capacitor"), "storage_capacitor", ("units",)),
        output_capacitor=_build(MimCapacitor, _section(table, "output_capacitor"), "output_capacitor", ("units",)),
        limiter=_limiter(table),
        bodies=tuple(bodies) if bodies is not None else None,
        source=source,
    ).check()


def load(path):
    """The rectifier of a design file. Every refusal is a SizeError that begins with the path."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SizeError(f"{path}: no such design file") from None
    except IsADirectoryError:
        raise SizeError(f"{path}: is a folder, not a design file") from None
    except OSError as error:
        raise SizeError(f"{path}: cannot be read ({error.strerror or error})") from None

    # Decode and parse
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise SizeError(f"{path}: line {line} holds the byte 0x{data[error.start]:02X}, which is not UTF-8") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}") from None
    except ValueError:
        # Python refuses an integer of more than 4300 digits
        raise SizeError(f"{path}: a number has too many digits") from None
    except RecursionError:
        raise SizeError(f"{path}: lists or tables are nested too deep") from None

    try:
        return from_table(table, str(path))
    except SizeError as error:
        raise SizeError(f"{path}: {error}") from None
