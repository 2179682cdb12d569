# Columns of devices and their placement

from dataclasses import dataclass

from . import tech
from .canvas import LayoutError, box
from .devices import CapacitorUnit, MosBlock, Resistor
from .guard import PSD_OVERLAP, RING_WIDTH

# Space between the pSD of two neighbouring guard rings, above pSD.b
BLOCK_GAP = 0.56
RESISTOR_GAP = 1.50
RESISTOR_SPACE = 1.50
HEAD_PAD = 0.50
HEAD_STEP = 0.80

# Space between the Metal5 bottom plates of two capacitor units
PLATE_GAP = 1.20

# Top plate straps in TopMetal1 and the VSS tab in Metal5
STRAP_HEIGHT = 3.00


@dataclass
class Exit:
    """Metal2 in the diode column that is strapped across to a channel track."""

    net: str
    area: object
    milliamps: float = None


class DiodeColumn:
    """The diodes in chain order, then the limiter's devices, each in its own ring, with the limiter's resistors on top."""

    def __init__(self, layout, rectifier):
        elements = rectifier.elements()
        mosfets = [element for element in elements if element.kind == "sg13_lv_nmos"]
        self.blocks = [MosBlock(layout, element) for element in mosfets]
        for lower, upper in zip(self.blocks, self.blocks[1:]):
            if lower.source_net != upper.drain_net:
                raise LayoutError(f"{lower.name} and {upper.name} do not share a node, so they cannot be stacked")

        self.resistors = [Resistor(layout, element) for element in elements if element.kind == "rppd"]
        self.arrange(0.0, 0.0)

    def arrange(self, x, y):
        self.x, self.y = x, y
        level = y
        for block in self.blocks:
            block.arrange(x, level)
            level = block.footprint.top + BLOCK_GAP
        top = self.blocks[-1].footprint.top
        ring_left = x + PSD_OVERLAP
        self.spine = box(ring_left, self.blocks[0].ring.outer.bottom, ring_left + RING_WIDTH, self.blocks[-1].ring.outer.top)
        right = max(block.footprint.right for block in self.blocks)

        self.head_pads = []
        if self.resistors:
            self._arrange_resistors(top)
            top = max(pad.top for _, pad, _ in self.head_pads)
            right = max(right, self.resistors[-1].area.right)
        self.area = box(x, y, right, top)

        # Junction plates in Metal2, each over the source bus below and the drain bus above
        # The chain starts and ends on VSS, so the end plates also cover the end rings
        first, last = self.blocks[0], self.blocks[-1]
        bottom_plate = box(first.drain_bus.left, first.ring.outer.bottom, first.drain_bus.right, first.drain_bus.top)
        top_plate = box(last.source_bus.left, last.source_bus.bottom, last.source_bus.right, last.ring.outer.top)
        self.plates = [(first.drain_net, bottom_plate, [first])]
        for lower, upper in zip(self.blocks, self.blocks[1:]):
            plate = box(min(lower.source_bus.left, upper.drain_bus.left), lower.source_bus.bottom,
                        max(lower.source_bus.right, upper.drain_bus.right), upper.drain_bus.top)
            self.plates.append((lower.source_net, plate, [lower, upper]))
        self.plates.append((last.source_net, top_plate, [last]))
        if first.drain_net != "VSS" or last.source_net != "VSS":
            raise LayoutError("the diode column must start and end on VSS")

    def _arrange_resistors(self, top):
        """Stand the resistors side by side above the devices, with a Metal1 pad off each head.

        The pads step away from the heads, the rightmost head nearest, so that the Metal2 strap
        of each head runs to the right under or over every pad to its right.
        """
        count = 2 * len(self.resistors)
        bottom = top + RESISTOR_GAP + HEAD_PAD + count * HEAD_STEP
        left = self.spine.right + RESISTOR_SPACE
        for resistor in self.resistors:
            resistor.arrange(left, bottom)
            left = resistor.area.right + RESISTOR_SPACE

        low, high = [], []
        for resistor in self.resistors:
            middle = resistor.area.center().y
            for net, head in resistor.heads:
                (low if head.center().y < middle else high).append((net, head))
        low.sort(key=lambda item: -item[1].left)
        high.sort(key=lambda item: -item[1].left)
        self.head_pads = []
        for step, (net, head) in enumerate(low):
            end = head.bottom - HEAD_PAD - step * HEAD_STEP
            self.head_pads.append((net, box(head.left, end, head.right, end + HEAD_PAD),
                                   box(head.left, end, head.right, head.top)))
        for step, (net, head) in enumerate(high):
            end = head.top + HEAD_PAD + step * HEAD_STEP
            self.head_pads.append((net, box(head.left, end - HEAD_PAD, head.right, end),
                                   box(head.left, head.bottom, head.right, end)))

    def exits(self, routed):
        """Metal2 that leaves the column for each net that has a track."""
        found = []
        for net, plate, blocks in self.plates:
            if net in routed:
                diode = any(block.element.role == "diode" for block in blocks)
                found.append(Exit(net, plate, tech.DIODE_PEAK_MA if diode else tech.LIMITER_MA))
        for block in self.blocks:
            if block.gate_net not in (block.drain_net, block.source_net):
                found.append(Exit(block.gate_net, block.pads[1]))
        for net, pad, _ in self.head_pads:
            found.append(Exit(net, pad))
        return found

    def draw(self, canvas):
        for block in self.blocks:
            block.draw(canvas)
        canvas.rect("Metal1", self.spine)

        # Tie each diode-connected gate to its drain
        for block in self.blocks:
            if block.gate_net == block.drain_net:
                block.tie_gate(canvas, block.drain_bus)
            elif block.gate_net != block.source_net:
                block.gate_exit(canvas)

        # Cover the buses with their Metal2 plates and tie the guard rings to VSS
        for net, plate, blocks in self.plates:
            canvas.rect("Metal2", plate)
            if net == "VSS":
                for block in blocks:
                    reach = box(plate.left, plate.bottom, max(plate.right, block.ring.outer.right), plate.top)
                    canvas.rect("Metal2", reach)
                    # Cut onto one side only, as arrays on two sides could meet at a corner
                    overlaps = [side & reach for side in (block.ring.bottom, block.ring.top, block.ring.right)]
                    overlap = next(area for area in overlaps if min(area.width(), area.height()) >= RING_WIDTH)
                    canvas.cuts(tech.CUTS[("Metal1", "Metal2")], overlap)

        if self.resistors:
            self._draw_resistors(canvas)

    def _draw_resistors(self, canvas):
        for resistor in self.resistors:
            resistor.draw(canvas)
        for _, pad, metal in self.head_pads:
            canvas.rect("Metal1", metal)
            canvas.cuts(tech.CUTS[("Metal1", "Metal2")], pad)
            canvas.rect("Metal2", pad)

    def connection_levels(self, routed):
        """Middle height of each exit, by net, for the placement search."""
        levels = {}
        for found in self.exits(routed):
            levels.setdefault(found.net, []).append(found.area.center().y)
        return levels


class CapacitorColumn:
    """Capacitor units stacked with their Metal5 bottom plates merged, aligned on the channel side."""

    def __init__(self, layout, elements, channel_side):
        self.units = [CapacitorUnit(layout, element) for element in elements]
        self.channel_side = channel_side
        self.width = max(unit.width for unit in self.units)
        self.arrange(0.0, 0.0)

    def arrange(self, x, y):
        self.x, self.y = x, y
        level = y
        for unit in self.units:
            left = x if self.channel_side == "left" else x + self.width - unit.width
            unit.arrange(left, level)
            level = unit.plate.top + PLATE_GAP
        self.area = box(x, y, x + self.width, self.units[-1].plate.top)

    def draw(self, canvas):
        for unit in self.units:
            unit.draw(canvas)
        for lower, upper in zip(self.units, self.units[1:]):
            left = max(lower.plate.left, upper.plate.left)
            right = min(lower.plate.right, upper.plate.right)
            canvas.rect("Metal5", box(left, lower.plate.top, right, upper.plate.bottom))

    @staticmethod
    def strap_span(unit, target):
        """The height range of a top-plate strap, as near the target as the unit's top plate allows."""
        height = max(tech.MIN_WIDTH["TopMetal1"], min(STRAP_HEIGHT, unit.top.height()))
        low, high = unit.top.bottom + height / 2, unit.top.top - height / 2
        middle = min(max(target, low), high) if low <= high else unit.top.center().y
        middle = tech.snap(middle) * tech.DBU_UM
        return middle - height / 2, middle + height / 2

    def tab_span(self, target):
        """The height range of the Metal5 tab that joins the merged plate to its track."""
        height = min(STRAP_HEIGHT, self.area.height())
        low, high = self.area.bottom + height / 2, self.area.top - height / 2
        middle = tech.snap(min(max(target, low), high)) * tech.DBU_UM
        return middle - height / 2, middle + height / 2
