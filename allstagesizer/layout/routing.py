# Channels of vertical tracks between the columns

from . import tech
from .canvas import box

TRACK_WIDTH = max(3.00, tech.wire_width("Metal3", tech.DIODE_PEAK_MA))
TRACK_SPACE = 1.00

# Space from a channel's edge to its first track, wider than the wide-metal and MIM spaces
CHANNEL_MARGIN = 1.50

# Overlap of a strap onto the plate that it joins
OVERLAP = 0.50


class Channel:
    """Vertical Metal3 tracks, one a net, in the given order from left to right."""

    def __init__(self, nets):
        self.nets = list(nets)
        self.connections = {net: [] for net in self.nets}

    @property
    def width(self):
        if not self.nets:
            return 2 * CHANNEL_MARGIN
        return 2 * CHANNEL_MARGIN + len(self.nets) * TRACK_WIDTH + (len(self.nets) - 1) * TRACK_SPACE

    def arrange(self, x):
        self.x = x
        self.tracks = {}
        for index, net in enumerate(self.nets):
            left = x + CHANNEL_MARGIN + index * (TRACK_WIDTH + TRACK_SPACE)
            self.tracks[net] = (left, left + TRACK_WIDTH)

    def column_strap(self, canvas, outlet):
        """Metal2 from a diode column exit across to its track, with Via2 there."""
        left, right = self.tracks[outlet.net]
        area = outlet.area
        strap = box(min(area.left, left), area.bottom, max(area.right, right), area.top)
        canvas.rect("Metal2", strap)
        canvas.cuts(tech.CUTS[("Metal2", "Metal3")], box(left, area.bottom, right, area.top),
                    tech.cuts_needed(tech.CUTS[("Metal2", "Metal3")], outlet.milliamps) if outlet.milliamps else None)
        self.connections[outlet.net].append((area.bottom, area.top))

    def plate_strap(self, canvas, unit, span):
        """TopMetal1 from a capacitor's top plate to its track, and a via stack down to Metal3."""
        left, right = self.tracks[unit.top_net]
        bottom, top = span
        if unit.top.left >= right:
            strap = box(left, bottom, unit.top.left + OVERLAP, top)
        else:
            strap = box(unit.top.right - OVERLAP, bottom, right, top)
        canvas.rect("TopMetal1", strap)
        milliamps = tech.capacitor_milliamps(unit.element.device.unit_farad)
        canvas.stack("Metal3", "TopMetal1", box(left, bottom, right, top), milliamps)
        self.connections[unit.top_net].append(span)

    def plate_tab(self, canvas, net, column, span):
        """A Metal5 tab from a merged bottom plate to its track, and a via stack down to Metal3."""
        left, right = self.tracks[net]
        bottom, top = span
        if column.area.left >= right:
            tab = box(left, bottom, column.area.left + OVERLAP, top)
        else:
            tab = box(column.area.right - OVERLAP, bottom, right, top)
        canvas.rect("Metal5", tab)
        canvas.stack("Metal3", "Metal5", box(left, bottom, right, top), tech.DIODE_PEAK_MA)
        self.connections[net].append(span)

    def draw_tracks(self, canvas):
        for net in self.nets:
            spans = self.connections[net]
            if not spans:
                continue
            left, right = self.tracks[net]
            canvas.rect("Metal3", box(left, min(span[0] for span in spans), right, max(span[1] for span in spans)))

    def span(self, net):
        spans = self.connections[net]
        return min(span[0] for span in spans), max(span[1] for span in spans)
