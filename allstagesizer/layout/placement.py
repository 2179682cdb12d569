# Columns of devices and their placement

from dataclasses import dataclass

from . import tech
from .canvas import LayoutError, box
from .devices import CapacitorUnit, MosBlock, Resistor, kit_space
from .guard import PSD_OVERLAP, RING_WIDTH

# Space between the pSD of two neighbouring guard rings, above pSD.b
BLOCK_GAP = 0.56

# Space from the spine to an isolbox, whose Metal1 lies further in by the n-well's enclosure of its tie
WELL_SPINE_SPACE = 0.50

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
    """The diodes in chain order, then the limiter's devices, each in its own ring, with the limiter's resistors on top.

    A block whose drain is the source of the block below shares one Metal2 plate with it. Any other
    block starts a new run with its own end plates, and every end plate has a track.
    """

    def __init__(self, layout, rectifier):
        elements = rectifier.elements()
        mosfets = [element for element in elements if element.kind == "sg13_lv_nmos"]
        wells = {mosfet.name: [] for mosfet in mosfets}
        for well in (element for element in elements if element.kind == "isolbox"):
            isolated, cathode, _ = well.nets
            owners = [mosfet.name for mosfet in mosfets if (mosfet.nets[3], mosfet.nets[2]) == (isolated, cathode)]
            if len(owners) != 1:
                raise LayoutError(f"{well.name} on {isolated} and {cathode} fits {len(owners)} MOS devices, not one")
            wells[owners[0]].append(well)
        for name, found in wells.items():
            if len(found) > 1:
                raise LayoutError(f"{name} has {len(found)} isolboxes: {', '.join(well.name for well in found)}")
        self.blocks = [MosBlock(layout, element, (wells[element.name] or [None])[0]) for element in mosfets]
        self.resistors = [Resistor(layout, element) for element in elements if element.kind == "rppd"]
        self.chain = rectifier.chain
        self.arrange(0.0, 0.0)

    @staticmethod
    def joined(lower, upper):
        return lower.source_net == upper.drain_net

    @staticmethod
    def gap(lower, upper):
        """Space between the footprints of two neighbouring blocks.

        Two isolboxes keep their n-wells and their nBuLay apart by the rules for different nets.
        An isolbox keeps its n-well and nBuLay off the substrate ties of a guard ring beside it.
        """
        wells = [block.well_cell for block in (lower, upper) if block.well is not None]
        if not wells:
            return BLOCK_GAP
        inset = min(well.buried_inset for well in wells)
        if len(wells) == 2:
            rules = (kit_space("NW.b1"), kit_space("NBL.c") - 2 * inset, kit_space("NBL.d") - inset)
        else:
            rules = (kit_space("NW.f") - PSD_OVERLAP, kit_space("NBL.f") - inset - PSD_OVERLAP)
        return max(BLOCK_GAP, *rules)

    def arrange(self, x, y):
        self.x, self.y = x, y

        # Stack the blocks, each isolbox clear of the spine
        ring_left = x + PSD_OVERLAP
        level = y
        for index, block in enumerate(self.blocks):
            if index:
                level = self.blocks[index - 1].footprint.top + self.gap(self.blocks[index - 1], block)
            block.arrange(x if block.well is None else ring_left + RING_WIDTH + WELL_SPINE_SPACE, level)
        top = self.blocks[-1].footprint.top
        right = max(block.footprint.right for block in self.blocks)

        # Join the guard rings on the substrate with a Metal1 spine down their left sides
        grounded = [block for block in self.blocks if block.well is None]
        self.spine = None
        if grounded:
            self.spine = box(ring_left, grounded[0].ring.outer.bottom, ring_left + RING_WIDTH,
                             grounded[-1].ring.outer.top)

        self.head_pads = []
        if self.resistors:
            self._arrange_resistors(top)
            top = max(pad.top for _, pad, _ in self.head_pads)
            right = max(right, self.resistors[-1].area.right)
        self.area = box(x, y, right, top)

        # Metal2 plates over the buses, each with the block ends that it covers
        self.plates = []
        first = self.blocks[0]
        self.plates.append((first.drain_net, self._end_plate(first, "bottom"), [(first, "bottom")]))
        for lower, upper in zip(self.blocks, self.blocks[1:]):
            if self.joined(lower, upper):
                plate = box(min(lower.source_bus.left, upper.drain_bus.left), lower.source_bus.bottom,
                            max(lower.source_bus.right, upper.drain_bus.right), upper.drain_bus.top)
                self.plates.append((lower.source_net, plate, [(lower, "top"), (upper, "bottom")]))
            else:
                self.plates.append((lower.source_net, self._end_plate(lower, "top"), [(lower, "top")]))
                self.plates.append((upper.drain_net, self._end_plate(upper, "bottom"), [(upper, "bottom")]))
        last = self.blocks[-1]
        self.plates.append((last.source_net, self._end_plate(last, "top"), [(last, "top")]))

    @staticmethod
    def _end_plate(block, side):
        """A plate over one bus that also covers the block's rings on that side."""
        if side == "bottom":
            return box(block.drain_bus.left, block.edge.bottom, block.drain_bus.right, block.drain_bus.top)
        return box(block.source_bus.left, block.source_bus.bottom, block.source_bus.right, block.edge.top)

    def ends(self):
        """Nets of the plates that end a run, which need a track."""
        return [net for net, _, ends in self.plates if len(ends) == 1]

    def _arrange_resistors(self, top):
        """Stand the resistors side by side above the devices, with a Metal1 pad off each head.

        The pads step away from the heads, the rightmost head nearest, so that the Metal2 strap
        of each head runs to the right under or over every pad to its right.
        """
        count = 2 * len(self.resistors)
        bottom = top + RESISTOR_GAP + HEAD_PAD + count * HEAD_STEP
        left = self.x + PSD_OVERLAP + RING_WIDTH + RESISTOR_SPACE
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

    @staticmethod
    def milliamps(block, chain):
        """Diodes, and a limiter device that shunts a chain node, carry the diode peak."""
        if block.element.role == "diode" or block.drain_net in chain[1:-1]:
            return tech.DIODE_PEAK_MA
        return tech.LIMITER_MA

    def exits(self, routed):
        """Metal2 that leaves the column for each net that has a track."""
        found = []
        for net, plate, ends in self.plates:
            if net in routed:
                found.append(Exit(net, plate, max(self.milliamps(block, self.chain) for block, _ in ends)))
        for block in self.blocks:
            if block.gate_net not in (block.drain_net, block.source_net):
                found.append(Exit(block.gate_net, block.pads[1]))
        for net, pad, _ in self.head_pads:
            found.append(Exit(net, pad))
        return found

    def draw(self, canvas):
        for block in self.blocks:
            block.draw(canvas)
        if self.spine is not None:
            canvas.rect("Metal1", self.spine)

        # Tie each diode-connected gate to its drain
        for block in self.blocks:
            if block.gate_net == block.drain_net:
                block.tie_gate(canvas, block.drain_bus)
            elif block.gate_net != block.source_net:
                block.gate_exit(canvas)

        # Cover the buses with their Metal2 plates
        for _, plate, _ in self.plates:
            canvas.rect("Metal2", plate)

        # Tie each guard ring and n-well ring to the plate on its own net
        for net, plate, ends in self.plates:
            for block, side in ends:
                for ring_side in block.ties(net, side):
                    canvas.cuts(tech.CUTS[("Metal1", "Metal2")], ring_side & plate)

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
