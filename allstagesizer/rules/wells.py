# Isolated p-well ties

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import SizeError, load
from ..layout import tech
from ..rectifier import PORTS
from .layout import CheckError, kit_layers, read_gds

DEVICE_LAYERS = ("Activ", "pSD", "GatPoly", "NWell", "nBuLay", "MIM")

DERIVED = ("pwell", "ntap", "ptap", "nsd", "gate", "topvia")

TIES = {"NWell": "n+ tie in the n-well ring", "isosub": "p-tap in the p-well", "bn": "substrate around the n-well"}

# Width of the band outside an n-well ring where the substrate is probed, in database units
BAND_DBU = 10


@dataclass(frozen=True)
class Net:
    ident: int
    labels: frozenset

    def __str__(self):
        return "+".join(sorted(self.labels)) if self.labels else "an unlabelled net"


def describe(nets):
    if not nets:
        return "no net"
    return " and ".join(sorted(str(net) for net in nets))


@dataclass
class Well:
    """An isolated p-well found in the layout: its n-well ring and the opening inside it."""

    ring: db.Region
    opening: db.Region
    where: tuple
    problem: str = ""

    def __str__(self):
        return f"the isolated p-well at ({self.where[0]:.2f}, {self.where[1]:.2f}) um"


@dataclass
class Result:
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    nothing: bool = False
    cells: int = 0
    wells: int = 0
    nets: set = field(default_factory=set)
    found: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.failures


def layer_numbers():
    """The drawn layers that the extraction reads, and the text layer of every metal, from the kit's layer table."""
    cuts = [cut.name for cut in tech.cuts_between(tech.METALS[0], tech.METALS[-1])]
    layers = kit_layers([*DEVICE_LAYERS, tech.CONTACT.name, *tech.METALS, *cuts])
    return layers, kit_layers(tech.METALS, "text")


def top_labels(layout, top, texts):
    """Text labels of the top cell itself on each metal's text layer, as (metal, text, position)."""
    found = []
    for metal, (number, datatype) in texts.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((metal, shape.text_string, db.Point(shape.text_pos.x, shape.text_pos.y)))
    return found


def isolbox_cells(top):
    count = 0
    for instance in top.each_inst():
        if instance.cell.name.split("$")[0] == "isolbox":
            count += instance.cell_inst.size()
    return count


def inside(polygon, dbu):
    """A point strictly inside a polygon in um, the vertex mean of its first trapezoid."""
    points = list(polygon.decompose_trapezoids()[0].each_point())
    return db.DPoint(sum(point.x for point in points) * dbu / len(points),
                     sum(point.y for point in points) * dbu / len(points))


class Extraction:
    """Connectivity of the flattened block from the diffusions, wells and gates up to TopMetal1.

    Every layer must hold shapes unless empty layers are allowed. Without the substrate, p-taps
    join only through their contacts and metal.
    """

    def __init__(self, layout, top, layers, allow_empty=False, substrate=True):
        self.layout = layout
        self.labels = {}
        top.flatten(-1, True)

        # Read every layer, flat for geometry and in the extractor for nets
        indexes = {}
        for name, (number, datatype) in layers.items():
            index = layout.find_layer(number, datatype)
            if not allow_empty and (index is None or top.begin_shapes_rec(index).at_end()):
                raise CheckError(f"the GDS has nothing on {name} ({number}/{datatype})")
            indexes[name] = index if index is not None else layout.layer(number, datatype)
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        chip = db.Region(top.bbox())
        self.flat = self._derive({name: db.Region(top.begin_shapes_rec(index)) for name, index in indexes.items()},
                                 chip)
        self.layers = self._derive({name: extractor.make_polygon_layer(index, name)
                                    for name, index in indexes.items()}, chip)
        for name in DERIVED:
            extractor.register(self.layers[name], name)

        # Join the wells to their taps, and the taps up through the contacts and vias
        conductors = self.layers
        for name in ("pwell", "NWell", "nBuLay", "ntap", "ptap", "nsd", "gate", "Cont", *tech.METALS):
            extractor.connect(conductors[name])
        extractor.connect(conductors["NWell"], conductors["nBuLay"])
        extractor.connect(conductors["NWell"], conductors["ntap"])
        if substrate:
            extractor.connect(conductors["pwell"], conductors["ptap"])
        for name in ("ntap", "ptap", "nsd", "gate"):
            extractor.connect(conductors[name], conductors["Cont"])
        extractor.connect(conductors["Cont"], conductors[tech.METALS[0]])
        for lower, upper in zip(tech.METALS, tech.METALS[1:]):
            cut = tech.CUTS[(lower, upper)].name
            via = conductors["topvia"] if cut == "TopVia1" else conductors[cut]
            extractor.connect(via)
            extractor.connect(conductors[lower], via)
            extractor.connect(via, conductors[upper])
        extractor.extract_netlist()
        self.extractor = extractor

    @staticmethod
    def _derive(layers, chip):
        """Taps, source and drain, MOS gates, the p-type regions and the TopVia1 that joins Metal5.

        The n-well tie is kept under the isolbox's Recog.diode, which the kit's LVS deck drops
        from its taps. Only the GatPoly that crosses Activ joins the nets, so that the rppd bodies
        do not join their heads.
        """
        activ, implant, poly, nwell = layers["Activ"], layers["pSD"], layers["GatPoly"], layers["NWell"]
        found = dict(layers)
        found["pwell"] = chip - nwell
        found["ntap"] = ((activ - implant) & nwell) - poly
        found["ptap"] = (activ & implant) - nwell - poly
        found["nsd"] = activ - implant - nwell - poly
        found["gate"] = poly.interacting(activ)
        found["topvia"] = layers["TopVia1"] - layers["MIM"]
        return found

    def net(self, layer, point):
        net = self.extractor.probe_net(self.layers[layer], point)
        if net is None:
            return None
        return Net(net.cluster_id, frozenset(self.labels.get(net.cluster_id, ())))

    def nets(self, layer, area):
        """The nets of the given derived layer's polygons within an area."""
        found = set()
        for polygon in (self.flat[layer] & area).each():
            net = self.net(layer, inside(polygon, self.layout.dbu))
            if net is not None:
                found.add(net)
        return found

    def name_nets(self, labels, wanted):
        """Give each net the labels on it, and report every label that is missing or off its metal."""
        problems = []
        for metal, text, point in labels:
            net = self.extractor.probe_net(self.layers[metal], point)
            if net is None:
                where = point.to_dtype(self.layout.dbu)
                problems.append(f"the label {text} at ({where.x:.2f}, {where.y:.2f}) um lies on no {metal}")
                continue
            self.labels.setdefault(net.cluster_id, set()).add(text)
        given = {text for _, text, _ in labels}
        problems += [f"the label {name} is missing from the top cell" for name in wanted if name not in given]
        return problems


def find_wells(flat):
    """Every nBuLay area with the n-well ring around it."""
    found = []
    rings = flat["NWell"].merged()
    for buried in flat["nBuLay"].merged().each():
        around = rings.interacting(db.Region(buried))
        outline = buried.bbox()
        well = Well(around, db.Region(), (outline.left * tech.DBU_UM, outline.bottom * tech.DBU_UM))
        polygons = list(around.each())
        if len(polygons) != 1:
            well.problem = f"{len(polygons)} n-well shapes lie over its nBuLay, not one ring"
        elif polygons[0].holes() != 1:
            well.problem = f"its n-well has {polygons[0].holes()} openings, not one closed ring"
        else:
            ring = polygons[0].bbox()
            well.where = (ring.left * tech.DBU_UM, ring.bottom * tech.DBU_UM)
            well.opening = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
            if not (well.opening - flat["nBuLay"]).is_empty():
                well.problem = "its nBuLay leaves part of the p-well open to the substrate"
        found.append(well)
    return found


def owners(rectifier):
    """Each isolbox element of the design with the diode whose body it isolates."""
    elements = rectifier.elements()
    diodes = [element for element in elements if element.role == "diode"]
    pairs = []
    for well in (element for element in elements if element.kind == "isolbox"):
        isolated, cathode, _ = well.nets
        matched = [diode for diode in diodes if (diode.nets[3], diode.nets[2]) == (isolated, cathode)]
        if len(matched) != 1:
            raise CheckError(f"{well.name} on {isolated} and {cathode} fits {len(matched)} diodes, not one")
        pairs.append((well, matched[0]))
    return pairs


def agreement(nets, box, diode):
    """How many of an isolbox element's nets a well's terminals carry, an exact source or drain counting twice."""
    isolated, cathode, _ = box.nets
    switched = [net.labels for net in nets["source and drain"]]
    score = 0
    for expected in (diode.nets[0], diode.nets[2]):
        if {expected} in switched:
            score += 2
        elif any(expected in labels for labels in switched):
            score += 1
    for terminal, expected in (("NWell", cathode), ("isosub", isolated)):
        score += [net.labels for net in nets[terminal]] == [{expected}]
    return score


def assign(scores):
    """Pair wells with elements from scores by (well, element), the best pair first.

    Equal scores go to the earlier well and element, and a well that fits nothing stays unpaired.
    """
    chosen = {}
    for (well, element), score in sorted(scores.items(), key=lambda item: (-item[1], item[0])):
        if score > 0 and element not in chosen and well not in chosen.values():
            chosen[element] = well
    return chosen


def check(design, gds):
    result = Result()
    try:
        _check(design, gds, result)
    except (CheckError, SizeError) as error:
        result.failures.append(str(error))
    return result


def _check(design, gds, result):
    rectifier = load(design)
    pairs = owners(rectifier)
    layers, texts = layer_numbers()
    layout, top = read_gds(gds, rectifier.name)
    labels = top_labels(layout, top, texts)
    result.cells = isolbox_cells(top)

    # Find the isolated p-wells by their nBuLay
    flat = {name: db.Region(top.begin_shapes_rec(index)) for name in ("NWell", "nBuLay")
            if (index := layout.find_layer(*layers[name])) is not None}
    flat.setdefault("NWell", db.Region())
    flat.setdefault("nBuLay", db.Region())
    wells = find_wells(flat)
    result.wells = len(wells)
    if not pairs:
        if wells or result.cells:
            raise CheckError(f"the GDS holds {len(wells)} isolated p-wells and {result.cells} isolbox cells, "
                             f"but no diode of {rectifier.name} sits in an isolated p-well")
        result.nothing = True
        result.lines.append(f"no diode of {rectifier.name} sits in an isolated p-well, so there is nothing to check")
        return
    if result.cells != len(pairs):
        result.failures.append(f"the GDS places {result.cells} isolbox cells, the element table has {len(pairs)} "
                               "isolboxes")

    # Extract the nets and name them by the top cell's labels
    extraction = Extraction(layout, top, layers)
    result.failures += extraction.name_nets(labels, [*PORTS, *rectifier.inner_nodes])

    # Read the nets on each well's terminals
    found = []
    for well in find_wells(extraction.flat):
        if well.problem:
            result.failures.append(f"{well}: {well.problem}")
            continue
        hull = db.Region(db.Polygon(list(next(well.ring.each()).each_point_hull())))
        found.append((well, {
            "NWell": extraction.nets("ntap", well.ring),
            "isosub": extraction.nets("ptap", well.opening),
            "bn": extraction.nets("pwell", hull.sized(BAND_DBU) - hull),
            "source and drain": extraction.nets("nsd", well.opening),
        }))

    # Pair each well with the isolbox whose nets it fits best
    chosen = assign({(index, number): agreement(nets, box, diode) for index, (_, nets) in enumerate(found)
                     for number, (box, diode) in enumerate(pairs)})
    for index in sorted(set(range(len(found))) - set(chosen.values())):
        well, nets = found[index]
        result.failures.append(f"{well} fits no isolbox of the element table: "
                               + ", ".join(f"{terminal} on {describe(nets[terminal])}" for terminal in nets))

    # Judge each isolbox's terminals against the element table
    terminals = []
    for number, (box, diode) in enumerate(pairs):
        isolated, cathode, substrate = box.nets
        if number not in chosen:
            result.lines.append(f"{box.name} ({diode.name}): no isolated p-well holds a diode on "
                                f"{diode.nets[0]} and {diode.nets[2]}")
            result.failures.append(f"{box.name} ({diode.name}): no isolated p-well found, expected one around "
                                   f"a diode on {diode.nets[0]} and {diode.nets[2]}")
            continue
        _, nets = found[chosen[number]]
        result.found[box.name] = nets
        result.lines.append(f"{box.name} ({diode.name}): "
                            + ", ".join(f"{terminal} on {describe(nets[terminal])}" for terminal in nets))
        for terminal, expected in (("NWell", cathode), ("isosub", isolated), ("bn", substrate)):
            result.nets.update(net.ident for net in nets[terminal])
            terminals.append((box.name, terminal, nets[terminal], expected))
            if len(nets[terminal]) != 1 or next(iter(nets[terminal])).labels != {expected}:
                seen = describe(nets[terminal]) if nets[terminal] else f"no {TIES[terminal]}"
                result.failures.append(f"{box.name} ({diode.name}) {terminal}: found {seen}, expected {expected}")
        switched = nets["source and drain"]
        if len(switched) != 2 or {net.labels for net in switched} != {frozenset({diode.nets[0]}),
                                                                       frozenset({diode.nets[2]})}:
            result.failures.append(f"{diode.name} source and drain: found {describe(switched)}, expected "
                                   f"{diode.nets[0]} and {diode.nets[2]}")

    # Refuse a join of two wells that the element table keeps apart
    for index, (first, first_terminal, first_nets, first_expected) in enumerate(terminals):
        for second, second_terminal, second_nets, second_expected in terminals[index + 1:]:
            if first == second or first_expected == second_expected:
                continue
            for net in first_nets & second_nets:
                result.failures.append(f"{first} {first_terminal} and {second} {second_terminal}: joined on {net}, "
                                       f"expected {first_expected} and {second_expected} apart")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m allstagesizer.rules.wells",
                                     description="Check the ties of every isolated p-well of a built block.")
    parser.add_argument("design", help="design file (designs/NAME.toml)")
    parser.add_argument("gds", help="GDS built from it")
    arguments = parser.parse_args(argv)

    result = check(arguments.design, arguments.gds)
    for line in result.lines:
        print(line)
    for failure in result.failures:
        print(f"FAIL {failure}")
    if result.passed:
        print("wells: passed")
        return 0
    print(f"wells: {len(result.failures)} failures")
    return 1


if __name__ == "__main__":
    sys.exit(main())
