# Guard rings of substrate ties

import pya

from . import tech
from .canvas import box

RING_WIDTH = 0.50
PSD_OVERLAP = 0.12
CONTACT_PITCH = 0.36

# Space from the inner edge of the ring to what it encloses. It keeps the wide-metal
# space on Metal1 and pSD clear of the enclosed poly.
RING_MARGIN = 0.50


class Ring:
    def __init__(self, inner, width=RING_WIDTH):
        self.inner = inner
        self.width = width
        self.outer = inner.enlarged(width, width)
        outer = self.outer
        self.bottom = box(outer.left, outer.bottom, outer.right, inner.bottom)
        self.top = box(outer.left, inner.top, outer.right, outer.top)
        self.left = box(outer.left, inner.bottom, inner.left, inner.top)
        self.right = box(inner.right, inner.bottom, outer.right, inner.top)

    @property
    def sides(self):
        return (self.bottom, self.top, self.left, self.right)

    @property
    def footprint(self):
        """The ring with its pSD, which sets the space to neighbours."""
        return self.outer.enlarged(PSD_OVERLAP, PSD_OVERLAP)

    def moved(self, dx, dy):
        return Ring(self.inner.moved(dx, dy), self.width)


def contact_row(canvas, area):
    """A single row of contacts along the long side of an area, centred."""
    size = tech.CONTACT.size
    along_x = area.width() >= area.height()
    length = area.width() if along_x else area.height()
    usable = length - 2 * tech.CONTACT.below
    count = int((usable - size) // CONTACT_PITCH + 1) if usable >= size else 0
    if count < 1:
        return
    start = (length - (size + (count - 1) * CONTACT_PITCH)) / 2
    center = area.center()
    for index in range(count):
        offset = start + index * CONTACT_PITCH
        if along_x:
            x = tech.snap(area.left + offset) * tech.DBU_UM
            canvas.rect("Cont", box(x, center.y - size / 2, x + size, center.y + size / 2))
        else:
            y = tech.snap(area.bottom + offset) * tech.DBU_UM
            canvas.rect("Cont", box(center.x - size / 2, y, center.x + size / 2, y + size))


def draw_ring(canvas, ring):
    """Draw a closed ring of substrate ties: Activ and Metal1 sides, pSD over both edges, a row of contacts."""
    for side in ring.sides:
        canvas.rect("Activ", side)
        canvas.rect("Metal1", side)

    # Add pSD beyond both edges of the Activ
    outside, inside = ring.outer.enlarged(PSD_OVERLAP, PSD_OVERLAP), ring.inner.enlarged(-PSD_OVERLAP, -PSD_OVERLAP)
    canvas.rect("pSD", box(outside.left, outside.bottom, outside.right, inside.bottom))
    canvas.rect("pSD", box(outside.left, inside.top, outside.right, outside.top))
    canvas.rect("pSD", box(outside.left, inside.bottom, inside.left, inside.top))
    canvas.rect("pSD", box(inside.right, inside.bottom, outside.right, inside.top))

    # Contact the horizontal sides end to end, and the vertical sides between them
    clearance = RING_WIDTH / 2 + tech.CONTACT.size / 2 + 0.20
    contact_row(canvas, ring.bottom)
    contact_row(canvas, ring.top)
    for side in (ring.left, ring.right):
        between = box(side.left, ring.outer.bottom + clearance - tech.CONTACT.below,
                      side.right, ring.outer.top - clearance + tech.CONTACT.below)
        if between.height() > tech.CONTACT.size + 2 * tech.CONTACT.below:
            contact_row(canvas, between)
