# Kit devices and their local wiring

import pya

from .. import devices
from . import tech
from .canvas import LayoutError, box, extent, shapes_of
from .guard import RING_MARGIN, Ring, draw_ring

LIBRARY = "SG13_dev"

# Gate bar under the fingers, and its contact heads past both ends of the Activ
GATE_BAR = (-0.58, -0.18)
GATE_BAR_REACH = 0.65
GATE_CONTACT = (0.39, 0.55, -0.46, -0.30)
GATE_PAD = (0.32, 0.62, -0.55, -0.21)
TIE_STRAP = (0.34, 0.62)

# Metal1 buses: drain below the gate bar, source above the Activ
DRAIN_BUS = (-1.85, -0.85)
SOURCE_BUS_GAP = 0.30
BUS_HEIGHT = 1.00
BUS_REACH = 0.62


def microns(value):
    return f"{value:.6f}".rstrip("0").rstrip(".") + "u"


def kit_cell(layout, name, parameters):
    cell = layout.create_cell(name, LIBRARY, parameters)
    if cell is None:
        raise LayoutError(f"the {LIBRARY} library has no {name} PCell; "
                          "run KLayout with KLAYOUT_PATH set to the kit's klayout folder")
    return cell


class MosBlock:
    """A multi-finger nmos with a gate bar, Metal1 source and drain buses and its own guard ring.

    The ring is on the body net. A body off the substrate needs its isolbox element, whose
    n-well ring is drawn around the guard ring and carries Metal1 on its whole Activ.
    """

    def __init__(self, layout, element, well=None):
        self.element = element
        self.name = element.name
        self.drain_net, self.gate_net, self.source_net, self.ring_net = element.nets
        device = element.device
        self.pcell = kit_cell(layout, "nmos", {"w": microns(device.width_um), "l": microns(device.length_um),
                                               "ng": str(device.fingers)})
        activ = extent(layout, self.pcell, "Activ")
        self.pcell_origin = (activ.left, activ.bottom)
        self.activ_width, self.finger_width = activ.width(), activ.height()
        self.strips = [strip.moved(-activ.left, -activ.bottom) for strip in shapes_of(layout, self.pcell, "Metal1")]
        if len(self.strips) != device.fingers + 1:
            raise LayoutError(f"{self.name}: the nmos PCell drew {len(self.strips)} source and drain strips "
                              f"for {device.fingers} fingers")

        self.well = well
        self.well_net = None
        if well is None:
            if self.ring_net != "VSS":
                raise LayoutError(f"{self.name}: its body is on {self.ring_net}, off the substrate, "
                                  "but the design gives it no isolbox")
        else:
            isolated, self.well_net, substrate = well.nets
            if (isolated, substrate) != (self.ring_net, "VSS"):
                raise LayoutError(f"{well.name} holds its p-well on {isolated} and its substrate on {substrate}, "
                                  f"but {self.name} has its body on {self.ring_net} over VSS")
            self.well_cell = IsolatedWellCell(layout, well)
            self._check_fit()
        self.arrange(0.0, 0.0)

    def _content(self):
        """Gate bar and buses with the Activ's lower left corner at the origin."""
        width, height = self.activ_width, self.finger_width
        source_bottom = height + SOURCE_BUS_GAP
        return {
            "gate_bar": box(-GATE_BAR_REACH, GATE_BAR[0], width + GATE_BAR_REACH, GATE_BAR[1]),
            "drain_bus": box(-BUS_REACH, DRAIN_BUS[0], width + BUS_REACH, DRAIN_BUS[1]),
            "source_bus": box(-BUS_REACH, source_bottom, width + BUS_REACH, source_bottom + BUS_HEIGHT),
        }

    def _needed(self):
        """The isolated p-well that the guard ring needs, with the Activ's lower left corner at the origin."""
        content = self._content()
        ring = Ring((content["gate_bar"] + content["drain_bus"] + content["source_bus"]).enlarged(RING_MARGIN,
                                                                                                    RING_MARGIN))
        space = devices.isolbox_space(self.well_cell.buried)
        return ring.outer.enlarged(space, space)

    def _check_fit(self):
        needed, opening = self._needed(), self.well_cell.opening
        if needed.width() > opening.width() + 1e-6 or needed.height() > opening.height() + 1e-6:
            device = self.well.device
            raise LayoutError(f"{self.name}: its block needs an isolated p-well of {needed.width():.3f} um by "
                              f"{needed.height():.3f} um (x by y), but {self.well.name} (l={device.length_um:g} um, "
                              f"w={device.width_um:g} um) opens {opening.width():.3f} um by {opening.height():.3f} um")

    def _local(self):
        """Boxes with the Activ's lower left corner at the origin."""
        local = self._content()
        left, right, bottom, top = GATE_CONTACT
        local["contacts"] = [box(-right, bottom, -left, top), box(self.activ_width + left, bottom,
                                                                  self.activ_width + right, top)]
        left, right, bottom, top = GATE_PAD
        local["pads"] = [box(-right, bottom, -left, top), box(self.activ_width + left, bottom,
                                                              self.activ_width + right, top)]
        content = local["gate_bar"] + local["drain_bus"] + local["source_bus"]
        local["ring"] = Ring(content.enlarged(RING_MARGIN, RING_MARGIN))
        local["footprint"] = local["ring"].footprint
        if self.well is not None:
            # Centre the guard ring in the well's opening, on the grid
            needed, opening = self._needed(), self.well_cell.opening
            dx = tech.snap((opening.width() - needed.width()) / 2) * tech.DBU_UM
            dy = tech.snap((opening.height() - needed.height()) / 2) * tech.DBU_UM
            shift = (needed.left - dx - opening.left, needed.bottom - dy - opening.bottom)
            local["well"] = shift
            local["well_ring"] = self.well_cell.metal.moved(*shift)
            local["footprint"] = self.well_cell.outer.moved(*shift)
        return local

    def arrange(self, x, y):
        """Put the block's footprint at (x, y): the guard ring with its pSD, or the isolbox's n-well."""
        local = self._local()
        footprint = local["footprint"]
        dx, dy = x - footprint.left, y - footprint.bottom
        self.origin = (dx, dy)
        self.gate_bar = local["gate_bar"].moved(dx, dy)
        self.drain_bus = local["drain_bus"].moved(dx, dy)
        self.source_bus = local["source_bus"].moved(dx, dy)
        self.contacts = [contact.moved(dx, dy) for contact in local["contacts"]]
        self.pads = [pad.moved(dx, dy) for pad in local["pads"]]
        self.ring = local["ring"].moved(dx, dy)
        self.footprint = footprint.moved(dx, dy)
        self.well_ring = None
        if self.well is not None:
            shift = local["well"]
            self.well_origin = (shift[0] + dx, shift[1] + dy)
            self.well_ring = local["well_ring"].moved(dx, dy)

    @property
    def edge(self):
        """The outer edge of the block's outermost Metal1 ring."""
        return (self.well_ring or self.ring).outer

    def ties(self, net, side):
        """The Metal1 ring sides on one net at the bottom or top of the block."""
        found = []
        for ring, ring_net in ((self.ring, self.ring_net), (self.well_ring, self.well_net)):
            if ring is not None and ring_net == net:
                found.append(ring.bottom if side == "bottom" else ring.top)
        return found

    def bus(self, net):
        return self.drain_bus if net == self.drain_net else self.source_bus

    def draw(self, canvas):
        dx, dy = self.origin
        x0, y0 = self.pcell_origin
        placement = pya.Trans(tech.snap(dx - x0), tech.snap(dy - y0))
        canvas.cell.insert(pya.CellInstArray(self.pcell.cell_index(), placement))

        # Join the fingers and contact the bar at both ends
        canvas.rect("GatPoly", self.gate_bar)
        for contact, pad in zip(self.contacts, self.pads):
            canvas.rect("Cont", contact)
            canvas.rect("Metal1", pad)

        # Run drain strips down to the drain bus and source strips up to the source bus
        for index, strip in enumerate(self.strips):
            strip = strip.moved(dx, dy)
            if index % 2:
                canvas.rect("Metal1", box(strip.left, self.drain_bus.top, strip.right, strip.bottom))
            else:
                canvas.rect("Metal1", box(strip.left, strip.top, strip.right, self.source_bus.bottom))
        for bus in (self.drain_bus, self.source_bus):
            canvas.rect("Metal1", bus)
            canvas.cuts(tech.CUTS[("Metal1", "Metal2")], bus)
        draw_ring(canvas, self.ring)

        # Place the isolbox and cover its contact ring with Metal1
        if self.well is not None:
            x, y = self.well_origin
            canvas.cell.insert(pya.CellInstArray(self.well_cell.pcell.cell_index(),
                                                 pya.Trans(tech.snap(x), tech.snap(y))))
            for side in self.well_ring.sides:
                canvas.rect("Metal1", side)

    def tie_gate(self, canvas, bus):
        """Strap both gate pads to one of the block's buses in Metal1."""
        width = TIE_STRAP[1] - TIE_STRAP[0]
        for pad in self.pads:
            outer_left = pad.left < self.drain_bus.center().x
            left, right = (pad.left, pad.left + width) if outer_left else (pad.right - width, pad.right)
            if bus.top <= pad.bottom:
                canvas.rect("Metal1", box(left, bus.top, right, pad.top))
            else:
                canvas.rect("Metal1", box(left, pad.bottom, right, bus.bottom))

    def gate_exit(self, canvas):
        """A Via1 on the right-hand gate pad, for a gate that is routed away."""
        pad = self.pads[1]
        canvas.cuts(tech.CUTS[("Metal1", "Metal2")], pad)
        return pad


def kit_space(rule):
    try:
        return tech.kit_rule(rule)
    except tech.KitError as error:
        raise LayoutError(str(error)) from None


class IsolatedWellCell:
    """The kit's isolbox PCell for one isolbox element, with its n-well ring contacted all round.

    Boxes are in the PCell's own coordinates, whose origin is the lower left corner of the opening.
    """

    def __init__(self, layout, element):
        self.element = element
        device = element.device
        self.pcell = kit_cell(layout, "isolbox", {"w": microns(device.width_um), "l": microns(device.length_um),
                                                  "wellwidth": microns(devices.ISOLBOX_RING_UM), "cont_ring": "O"})
        self.outer = extent(layout, self.pcell, "NWell")
        if abs(self.outer.width() - device.length_um) > 1e-6 or abs(self.outer.height() - device.width_um) > 1e-6:
            raise LayoutError(f"{element.name}: the isolbox PCell drew an n-well of {self.outer.width():.3f} um by "
                              f"{self.outer.height():.3f} um for l={device.length_um:g} um, w={device.width_um:g} um")
        self.opening = self.outer.enlarged(-devices.ISOLBOX_RING_UM, -devices.ISOLBOX_RING_UM)

        # Measure how far the nBuLay reaches past the opening and short of the n-well's outer edge
        buried = extent(layout, self.pcell, "nBuLay")
        self.buried = min(self.opening.left - buried.left, self.opening.bottom - buried.bottom,
                          buried.right - self.opening.right, buried.top - self.opening.top)
        self.buried_inset = min(buried.left - self.outer.left, buried.bottom - self.outer.bottom,
                                self.outer.right - buried.right, self.outer.top - buried.top)

        # Find the Activ ring of the n-well tie, which the Metal1 ring covers
        number, datatype = tech.LAYERS["Activ"]
        index = layout.find_layer(number, datatype)
        polygons = list(pya.Region(self.pcell.begin_shapes_rec(index)).merged().each()) if index is not None else []
        if len(polygons) != 1 or polygons[0].holes() != 1:
            raise LayoutError(f"{element.name}: the isolbox PCell drew no closed Activ ring")
        outer = polygons[0].bbox().to_dtype(layout.dbu)
        inner = pya.Polygon(list(polygons[0].each_point_hole(0))).bbox().to_dtype(layout.dbu)
        self.metal = Ring(inner, inner.left - outer.left)


class CapacitorUnit:
    """One cmim PCell, which is one unit of a capacitor."""

    def __init__(self, layout, element):
        self.element = element
        self.name = element.name
        self.top_net, self.bottom_net = element.nets
        device = element.device
        self.pcell = kit_cell(layout, "cmim", {"w": microns(device.width_um), "l": microns(device.length_um)})
        self.local_plate = extent(layout, self.pcell, "Metal5")
        self.local_mim = extent(layout, self.pcell, "MIM")
        self.local_top = extent(layout, self.pcell, "TopMetal1")
        self.width, self.height = self.local_plate.width(), self.local_plate.height()
        self.arrange(0.0, 0.0)

    def arrange(self, x, y):
        """Put the bottom plate's lower left corner at (x, y)."""
        dx, dy = x - self.local_plate.left, y - self.local_plate.bottom
        self.origin = (dx, dy)
        self.plate = self.local_plate.moved(dx, dy)
        self.mim = self.local_mim.moved(dx, dy)
        self.top = self.local_top.moved(dx, dy)

    def draw(self, canvas):
        dx, dy = self.origin
        canvas.cell.insert(pya.CellInstArray(self.pcell.cell_index(), pya.Trans(tech.snap(dx), tech.snap(dy))))


class Resistor:
    """An rppd PCell, folded into bends + 1 segments, standing upright."""

    def __init__(self, layout, element):
        self.element = element
        self.name = element.name
        self.nets = element.nets[:2]
        device = element.device
        self.pcell = kit_cell(layout, "rppd", {"w": microns(device.width_um), "l": microns(device.length_um),
                                               "b": str(device.bends)})
        local = self.pcell.dbbox()
        self.width, self.height = local.width(), local.height()
        self.layout = layout
        self.arrange(0.0, 0.0)

    def arrange(self, x, y):
        """Put the PCell's bounding box at (x, y) and find its two heads."""
        local = self.pcell.bbox()
        self.transform = pya.Trans(tech.snap(x) - local.left, tech.snap(y) - local.bottom)
        self.area = box(x, y, x + self.width, y + self.height)
        heads = shapes_of(self.layout, self.pcell, "Metal1", self.transform)
        if len(heads) != 2:
            raise LayoutError(f"{self.name}: the rppd PCell drew {len(heads)} Metal1 heads, not 2")

        # The first terminal is the head on the first segment, at the left
        heads.sort(key=lambda head: (head.left, head.bottom))
        self.heads = list(zip(self.nets, heads))

    def draw(self, canvas):
        canvas.cell.insert(pya.CellInstArray(self.pcell.cell_index(), self.transform))
