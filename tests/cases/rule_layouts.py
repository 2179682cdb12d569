#!/usr/bin/env python3
# Test layouts of the own layout checks
"""Draw the small layouts that the tests of the guard-ring, LU.b and wide-metal spacing checks read.

Each function writes one GDS into a folder and returns its path. Run as a script, it writes every
case into the folder that it is given, for viewing in KLayout.
"""

import sys
from pathlib import Path

import klayout.db as db

from allstagesizer.rules.layout import kit_layers

NAMES = ("Activ", "pSD", "NWell", "nBuLay", "GatPoly", "Cont", "Metal1", "Metal2", "Metal3", "Metal5", "TopMetal2")
CELL = "case"

# Guard-ring case: a 2 um by 4 um nmos with one gate, in a ring 0.5 um wide
ACTIV = (0.0, 0.0, 2.0, 4.0)
RING_WIDTH = 0.5
CONTACT = 0.16

# Neighbour lines at the least width of each metal (M1.a, Mn.a, TM2.a), so that they are never wide
NARROW = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.numbers = kit_layers(NAMES)
        self.texts = kit_layers(("Metal1", "Metal2"), "text")

    def box(self, name, left, bottom, right, top):
        index = self.layout.layer(*self.numbers[name])
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, metal, text, x, y):
        index = self.layout.layer(*self.texts[metal])
        self.top.shapes(index).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        print(f"drew {path}")
        return path


def tie(drawing, left, bottom, right, top, contacts=True):
    """A substrate tie: Activ with pSD over it, contacts and Metal1."""
    drawing.box("Activ", left, bottom, right, top)
    drawing.box("pSD", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    drawing.box("Metal1", left, bottom, right, top)
    if contacts:
        x, y = (left + right - CONTACT) / 2, (bottom + top - CONTACT) / 2
        drawing.box("Cont", x, y, x + CONTACT, y + CONTACT)


# LU.b cases

def latchup_beside(folder, distance):
    """An N+ area whose far edge lies the distance from the near edge of a tie, along x."""
    drawing = Drawing()
    tie(drawing, 0.0, 0.0, 1.0, 5.0)
    drawing.box("Activ", 1.5, 0.0, 1.0 + distance, 5.0)
    return drawing.write(folder / f"latchup_{distance:g}.gds")


def latchup_diagonal(folder):
    """An N+ area from (5, 7) to (10, 13) um beside a tie from (0, 0) to (1, 1) um.

    Its far corner lies 9 um along x and 12 um along y from the tie's corner, so 15 um away.
    """
    drawing = Drawing()
    tie(drawing, 0.0, 0.0, 1.0, 1.0)
    drawing.box("Activ", 5.0, 7.0, 10.0, 13.0)
    return drawing.write(folder / "latchup_diagonal.gds")


def latchup_two_areas(folder, far_side):
    """A tie at x 0 to 1 um with N+ areas reaching 12 um on one side and 5 um on the other."""
    drawing = Drawing()
    tie(drawing, 0.0, 0.0, 1.0, 5.0)
    reach = {"left": 12.0, "right": 5.0} if far_side == "left" else {"left": 5.0, "right": 12.0}
    drawing.box("Activ", -reach["left"], 0.0, -0.5, 5.0)
    drawing.box("Activ", 1.5, 0.0, 1.0 + reach["right"], 5.0)
    return drawing.write(folder / f"latchup_far_{far_side}.gds")


def latchup_untied(folder):
    """An N+ area beside p+ that has no contact."""
    drawing = Drawing()
    tie(drawing, 0.0, 0.0, 1.0, 5.0, contacts=False)
    drawing.box("Activ", 1.5, 0.0, 3.0, 5.0)
    return drawing.write(folder / "latchup_untied.gds")


# Wide-metal cases

def metal_pair(folder, metal, width, space, run, length=None):
    """A line of the width and a narrow neighbour at the space, side by side over the run.

    The wide line is the longer of the two unless a length is given, so the neighbour sets the run.
    """
    drawing = Drawing()
    length = length or run + 4.0
    drawing.box(metal, 0.0, 0.0, length, width)
    left = (length - run) / 2
    drawing.box(metal, left, width + space, left + run, width + space + NARROW[metal])
    return drawing.write(folder / f"{metal}_w{width:g}_s{space:g}_r{run:g}.gds")


def metal_two_neighbours(folder, metal, below, above):
    """A 1 um wide line with narrow neighbours below and above at the two spaces, over a run of 3 um."""
    drawing = Drawing()
    drawing.box(metal, 0.0, 0.0, 5.0, 1.0)
    drawing.box(metal, 1.0, -below - NARROW[metal], 4.0, -below)
    drawing.box(metal, 1.0, 1.0 + above, 4.0, 1.0 + above + NARROW[metal])
    return drawing.write(folder / f"{metal}_below{below:g}_above{above:g}.gds")


# Guard-ring cases

def mos(drawing, dx=0.0, dy=0.0, drain="d", source="s", gate="g"):
    """An nmos of one gate across a 2 um by 4 um Activ, with contacted source, drain and gate."""
    left, bottom, right, top = ACTIV
    drawing.box("Activ", left + dx, bottom + dy, right + dx, top + dy)
    drawing.box("GatPoly", 0.9 + dx, -0.3 + dy, 1.1 + dx, 4.6 + dy)
    drawing.box("GatPoly", 0.7 + dx, 4.3 + dy, 1.3 + dx, 4.9 + dy)
    for name, x in ((source, 0.2), (drain, 1.4)):
        drawing.box("Cont", x + 0.1 + dx, 1.9 + dy, x + 0.26 + dx, 2.06 + dy)
        drawing.box("Metal1", x + dx, 1.7 + dy, x + 0.4 + dx, 2.3 + dy)
        drawing.label("Metal1", name, x + 0.2 + dx, 2.0 + dy)
    drawing.box("Cont", 0.92 + dx, 4.52 + dy, 1.08 + dx, 4.68 + dy)
    drawing.box("Metal1", 0.8 + dx, 4.4 + dy, 1.2 + dx, 4.8 + dy)
    drawing.label("Metal1", gate, 1.0 + dx, 4.6 + dy)


def ring(drawing, gaps, cut=None, implant="pSD", metal="Metal1", contacts=True, net="VSS"):
    """A ring of ties around the Activ at the gaps (left, bottom, right, top) in um.

    A cut side leaves a 1 um break in every layer of that side, and a ring without a net has no label.
    """
    left, bottom, right, top = ACTIV
    inner = (left - gaps[0], bottom - gaps[1], right + gaps[2], top + gaps[3])
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    sides = {
        "bottom": (outer[0], outer[1], outer[2], inner[1]),
        "top": (outer[0], inner[3], outer[2], outer[3]),
        "left": (outer[0], inner[1], inner[0], inner[3]),
        "right": (inner[2], inner[1], outer[2], inner[3]),
    }
    for side, (x0, y0, x1, y1) in sides.items():
        pieces = [(x0, y0, x1, y1)]
        if side == cut:
            middle = (y0 + y1) / 2
            pieces = [(x0, y0, x1, middle - 0.5), (x0, middle + 0.5, x1, y1)]
        for piece in pieces:
            drawing.box("Activ", *piece)
            drawing.box(metal, *piece)
            if implant:
                drawing.box(implant, piece[0] - 0.1, piece[1] - 0.1, piece[2] + 0.1, piece[3] + 0.1)
            if contacts:
                x, y = (piece[0] + piece[2] - CONTACT) / 2, (piece[1] + piece[3] - CONTACT) / 2
                drawing.box("Cont", x, y, x + CONTACT, y + CONTACT)
    if net:
        x0, y0, x1, y1 = sides["bottom"]
        drawing.label(metal if metal in drawing.texts else "Metal1", net, (x0 + x1) / 2, (y0 + y1) / 2)


def guarded(folder, name, gaps=(1.0, 1.0, 1.0, 1.0), **ring_options):
    drawing = Drawing()
    mos(drawing)
    ring(drawing, gaps, **ring_options)
    return drawing.write(folder / f"guard_{name}.gds")


def unguarded(folder):
    drawing = Drawing()
    mos(drawing)
    tie(drawing, -3.0, 0.0, -2.0, 4.0)
    drawing.label("Metal1", "VSS", -2.5, 2.0)
    return drawing.write(folder / "guard_none.gds")


def substrate_only(folder):
    """A closed, contacted ring with no label and no wire, beside a tie on VSS in the same substrate."""
    drawing = Drawing()
    mos(drawing)
    ring(drawing, (1.0, 1.0, 1.0, 1.0), net=None)
    tie(drawing, -6.0, 0.0, -5.0, 4.0)
    drawing.label("Metal1", "VSS", -5.5, 2.0)
    return drawing.write(folder / "guard_substrate_only.gds")


def nested(folder, contacted):
    """Two closed rings around one nmos, the inner 1 um and the outer 2.5 um from its Activ.

    Only the named ring, "inner" or "outer", has contacts.
    """
    drawing = Drawing()
    mos(drawing)
    ring(drawing, (1.0, 1.0, 1.0, 1.0), contacts=contacted == "inner")
    ring(drawing, (2.5, 2.5, 2.5, 2.5), contacts=contacted == "outer")
    return drawing.write(folder / f"guard_nested_{contacted}.gds")


def everything(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for distance in (19.9, 20.1):
        latchup_beside(folder, distance)
    latchup_diagonal(folder)
    latchup_two_areas(folder, "left")
    latchup_two_areas(folder, "right")
    latchup_untied(folder)
    metal_pair(folder, "Metal1", 0.31, 0.21, 2.0)
    metal_two_neighbours(folder, "Metal2", 0.35, 0.5)
    guarded(folder, "closed")
    guarded(folder, "cut", cut="right")
    guarded(folder, "nsd", implant=None)
    unguarded(folder)
    substrate_only(folder)
    nested(folder, "inner")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: rule_layouts.py FOLDER", file=sys.stderr)
        sys.exit(2)
    everything(Path(sys.argv[1]))
