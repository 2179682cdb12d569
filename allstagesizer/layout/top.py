# Floorplan and assembly of the rectifier block

import pya

from . import tech
from .canvas import Canvas, LayoutError, box
from .placement import CapacitorColumn, DiodeColumn
from .routing import OVERLAP, Channel

SEARCH_STEP = 0.5
PIN_DEPTH = 2.0
OUTPUT_PIN_HEIGHT = 10.0


def _steps(room):
    count = int(room / SEARCH_STEP + 1e-9)
    return [index * SEARCH_STEP for index in range(count + 1)]


def _clamped(target, low, high):
    if low > high:
        return (low + high) / 2
    return min(max(target, low), high)


class Floorplan:
    """Stage capacitors on the left, the diode column in the middle, storage and output capacitors on the right."""

    def __init__(self, layout, rectifier):
        self.rectifier = rectifier
        elements = rectifier.elements()
        self.column = DiodeColumn(layout, rectifier)
        self.left = CapacitorColumn(layout, [element for element in elements if element.role == "stage"], "right")
        self.right = CapacitorColumn(layout, [element for element in elements if element.role in ("storage", "output")],
                                     "left")
        if any(unit.bottom_net != "RFIN" for unit in self.left.units):
            raise LayoutError("every stage capacitor must have its bottom plate on RFIN")
        if any(unit.bottom_net != "VSS" for unit in self.right.units):
            raise LayoutError("every storage and output capacitor must have its bottom plate on VSS")

        # Odd nodes go left, the rest right with VSS beside its plates
        left_nets = list(dict.fromkeys(unit.top_net for unit in self.left.units))
        right_nets = list(dict.fromkeys(unit.top_net for unit in self.right.units))
        gates = [block.gate_net for block in self.column.blocks if block.gate_net not in (block.drain_net, block.source_net)]
        right_nets = list(dict.fromkeys(gates + [net for net in right_nets if net != "VOUT"] + ["VOUT", "VSS"]))
        self.left_channel, self.right_channel = Channel(left_nets), Channel(right_nets)
        self.routed = set(left_nets) | set(right_nets)
        for net in self.column.ends():
            if net not in self.routed:
                raise LayoutError(f"the diode column ends a run of devices on {net}, which has no track")

        self._place()

    def _items(self, column, with_tab):
        """Each top-plate strap and the VSS tab as (net, lowest middle, highest middle), with the column at 0."""
        items = []
        for unit in column.units:
            low, high = column.strap_span(unit, -1e9), column.strap_span(unit, 1e9)
            items.append((unit.top_net, (low[0] + low[1]) / 2 - column.y, (high[0] + high[1]) / 2 - column.y))
        if with_tab:
            low, high = column.tab_span(-1e9), column.tab_span(1e9)
            items.append(("VSS", (low[0] + low[1]) / 2 - column.y, (high[0] + high[1]) / 2 - column.y))
        return items

    @staticmethod
    def _cost(levels, items, shift, offset):
        points = {}
        for net, heights in levels.items():
            points.setdefault(net, []).extend(height + shift for height in heights)
        for net, low, high in items:
            target = points[net][0] if points.get(net) else (low + high) / 2 + offset
            points.setdefault(net, []).append(_clamped(target - offset, low, high) + offset)
        nets = {net for net, _, _ in items}
        return sum(max(points[net]) - min(points[net]) for net in nets)

    def _place(self):
        """Choose the heights of the three columns that give the shortest tracks, within the tallest column."""
        column, left, right = self.column, self.left, self.right
        levels = column.connection_levels(self.routed)
        left_items, right_items = self._items(left, False), self._items(right, True)
        left_levels = {net: heights for net, heights in levels.items() if net in self.left_channel.nets}
        right_levels = {net: heights for net, heights in levels.items() if net in self.right_channel.nets}
        height = max(column.area.height(), left.area.height(), right.area.height())

        best = None
        for shift in _steps(height - column.area.height()):
            left_cost, left_offset = min((self._cost(left_levels, left_items, shift, offset), offset)
                                         for offset in _steps(height - left.area.height()))
            right_cost, right_offset = min((self._cost(right_levels, right_items, shift, offset), offset)
                                           for offset in _steps(height - right.area.height()))
            if best is None or left_cost + right_cost < best[0] - 1e-6:
                best = (left_cost + right_cost, shift, left_offset, right_offset)
        _, shift, left_offset, right_offset = best

        # Lay the columns and channels out from left to right
        x = 0.0
        left.arrange(x, left_offset)
        x += left.width
        self.left_channel.arrange(x)
        x += self.left_channel.width
        column.arrange(x, shift)
        x = column.area.right
        self.right_channel.arrange(x)
        x += self.right_channel.width
        right.arrange(x, right_offset)

    def draw(self, canvas):
        self.left.draw(canvas)
        self.right.draw(canvas)
        self.column.draw(canvas)

        # Strap the column's exits across to the tracks
        levels = {}
        for outlet in self.column.exits(self.routed):
            channel = self.left_channel if outlet.net in self.left_channel.nets else self.right_channel
            channel.column_strap(canvas, outlet)
            levels.setdefault(outlet.net, outlet.area.center().y)

        # Strap every top plate, and the merged VSS plate, to its track
        for column, channel in ((self.left, self.left_channel), (self.right, self.right_channel)):
            for unit in column.units:
                target = levels.get(unit.top_net, unit.top.center().y)
                channel.plate_strap(canvas, unit, column.strap_span(unit, target))
        self.right_channel.plate_tab(canvas, "VSS", self.right, self.right.tab_span(levels["VSS"]))
        self.left_channel.draw_tracks(canvas)
        self.right_channel.draw_tracks(canvas)

        self._label_nodes(canvas)
        self._draw_pins(canvas)

    def _label_nodes(self, canvas):
        """Name every inner node on Metal2 in the top cell, where the benches probe it."""
        places = {}
        for net, plate, _ in self.column.plates:
            places.setdefault(net, plate)
        for outlet in self.column.exits(self.routed):
            places.setdefault(outlet.net, outlet.area)
        for node in self.rectifier.inner_nodes:
            if node not in places:
                raise LayoutError(f"the inner node {node} has no Metal2 in the diode column to carry its label")
            center = places[node].center()
            canvas.label("Metal2", node, center.x, center.y)

    def _draw_pins(self, canvas):
        """RFIN on the stage plates at the left edge, VSS and VOUT at the right edge."""
        left, right = self.left, self.right
        canvas.pin("Metal5", "RFIN", box(left.area.left, left.units[0].plate.bottom,
                                         left.area.left + PIN_DEPTH, left.units[-1].plate.top))

        edge = right.area.right
        widest = max(right.units, key=lambda unit: unit.plate.width())
        canvas.pin("Metal5", "VSS", box(edge - PIN_DEPTH, widest.plate.bottom, edge, widest.plate.top))

        output = next(unit for unit in right.units if unit.top_net == "VOUT")
        height = min(output.top.height(), OUTPUT_PIN_HEIGHT)
        middle = tech.snap(output.top.center().y) * tech.DBU_UM
        bottom, top = middle - height / 2, middle + height / 2
        canvas.rect("TopMetal1", box(min(output.top.right - OVERLAP, edge - PIN_DEPTH), bottom, edge, top))
        canvas.pin("TopMetal1", "VOUT", box(edge - PIN_DEPTH, bottom, edge, top))


def draw(layout, rectifier):
    """Draw the block into a new top cell named after the design, with its lower left corner at the origin."""
    layout.dbu = tech.DBU_UM
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(rectifier.name)
    canvas = Canvas(layout, cell)
    plan = Floorplan(layout, rectifier)
    plan.draw(canvas)

    corner = cell.bbox().p1
    cell.transform(pya.Trans(-corner.x, -corner.y))
    for other in layout.top_cells():
        if other.cell_index() != cell.cell_index():
            raise LayoutError(f"the layout holds a second top cell, {other.name}")
    return cell, plan
