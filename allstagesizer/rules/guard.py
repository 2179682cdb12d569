# Guard rings of body ties around every MOS

from dataclasses import dataclass, field

import klayout.db as db

from .. import SizeError, load
from ..rectifier import PORTS
from .layout import CheckError, Report, position, read_gds, run
from .wells import Extraction, describe, inside, layer_numbers, top_labels

MOS_KINDS = ("sg13_lv_nmos",)


@dataclass
class Device:
    """A MOS found in the layout: its Activ, its gates and the nets of its terminals."""

    activ: db.Region
    where: str
    gates: int
    switched: set
    gate: set
    name: str = ""
    body: str = ""

    def __str__(self):
        if self.name:
            return f"{self.name} at {self.where}"
        return f"the MOS at {self.where}"


@dataclass
class Result(Report):
    devices: list = field(default_factory=list)
    spaces: dict = field(default_factory=dict)


def find_devices(extraction, layout):
    """Every N+ Activ island that a gate crosses, outside the n-wells."""
    flat = extraction.flat
    islands = (flat["Activ"] - flat["pSD"] - flat["NWell"]).merged().interacting(flat["GatPoly"])
    found = []
    for island in islands.each():
        activ = db.Region(island)
        found.append(Device(activ, position(island.bbox(), layout), (flat["GatPoly"] & activ).merged().count(),
                            extraction.nets("nsd", activ), extraction.nets("gate", activ)))
    return sorted(found, key=lambda device: (device.activ.bbox().bottom, device.activ.bbox().left))


def name_devices(devices, rectifier, result):
    """Give each device the name and body net of the element whose source, drain and gate nets it carries."""
    elements = [element for element in rectifier.elements() if element.kind in MOS_KINDS]
    for element in elements:
        drain, gate, source, body = element.nets
        matched = [device for device in devices if not device.name
                   and {net.labels for net in device.switched} == {frozenset({drain}), frozenset({source})}
                   and [net.labels for net in device.gate] == [frozenset({gate})]]
        if not matched:
            result.failures.append(f"{element.name}: no MOS in the layout has its source and drain on {drain} and "
                                   f"{source} and its gate on {gate}")
            continue
        matched[0].name, matched[0].body = element.name, body
    for device in devices:
        if not device.name:
            result.failures.append(f"{device} matches no MOS of {rectifier.name}: source and drain on "
                                   f"{describe(device.switched)}, gate on {describe(device.gate)}")


def enclosing_ring(device, rings):
    """The innermost closed ring whose opening holds the whole Activ of the device, as (ring, opening)."""
    best = None
    for ring in rings.each():
        for hole in range(ring.holes()):
            opening = db.Region(db.Polygon(list(ring.each_point_hole(hole))))
            if (device.activ - opening).is_empty() and (best is None or opening.area() < best[1].area()):
                best = (ring, opening)
    return best


def check(gds, design=None):
    return run(_check, Result(), gds, design)


def _check(gds, design, result):
    try:
        rectifier = load(design) if design is not None else None
    except SizeError as error:
        raise CheckError(str(error)) from None
    layers, texts = layer_numbers()
    layout, top = read_gds(gds, rectifier.name if rectifier else None)
    labels = top_labels(layout, top, texts)
    # Leave the substrate out, so that a ring counts as tied only through its own metal
    extraction = Extraction(layout, top, layers, allow_empty=True, substrate=False)
    wanted = [*PORTS, *rectifier.inner_nodes] if rectifier else []
    result.failures += extraction.name_nets(labels, wanted)

    # Find the devices and name them from the element table
    devices = find_devices(extraction, layout)
    result.devices = devices
    if not devices:
        raise CheckError(f"{gds}: the layout holds no MOS")
    if rectifier:
        name_devices(devices, rectifier, result)

    # Rings of p+ under Metal1, outside the n-wells
    flat = extraction.flat
    rings = (flat["ptap"] & flat["Metal1"]).merged()
    buried = flat["nBuLay"].merged()
    for device in devices:
        found = enclosing_ring(device, rings)
        if found is None:
            result.failures.append(f"{device}: no closed ring of Activ, pSD and Metal1 encloses it")
            continue
        ring, opening = found
        ring_region = db.Region(ring)
        space = min(pair.distance() for pair in device.activ.separation_check(
            ring_region, round(opening.bbox().width() + opening.bbox().height()), shielded=False).each())
        result.spaces[str(device)] = space * layout.dbu
        point = inside(ring, layout.dbu)
        metal, tap = extraction.net("Metal1", point), extraction.net("ptap", point)
        contacts = flat["Cont"].interacting(ring_region).count()

        # Judge the ring's contacts and net against the device's body
        if device.body:
            expected = {device.body}
        elif device.activ.interacting(buried).is_empty():
            expected = {"VSS"}
        else:
            expected = {label for net in device.switched for label in net.labels}
        problems = []
        if contacts == 0 or metal != tap:
            problems.append("its Activ is not contacted to its Metal1")
        if metal is None or len(metal.labels) != 1 or not metal.labels <= expected:
            problems.append(f"it is on {metal or 'no net'}, expected {' or '.join(sorted(expected))}")
        line = (f"{device}: {device.gates} gates, ring at {position(ring.bbox(), layout)} on {metal or 'no net'} "
                f"with {contacts} contacts, {space * layout.dbu:.3f} um from the Activ")
        result.lines.append(line)
        for problem in problems:
            result.failures.append(f"{device}: its guard ring at {position(ring.bbox(), layout)}: {problem}")
