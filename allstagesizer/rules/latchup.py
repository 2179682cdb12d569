# LU.b: every N+ area within reach of a substrate tie

import math
from dataclasses import dataclass, field

import klayout.db as db

from .layout import Report, flat, kit_layers, kit_rule, position, read_gds, run

LAYERS = ("Activ", "pSD", "NWell", "nBuLay", "Cont")
RULE = "LU.b"

# Vertices of the disk that the ties are grown by, and the step of the distance search, in database units
DISK_POINTS = 128
STEP_DBU = 5


@dataclass
class Area:
    where: str
    farthest_um: float


@dataclass
class Result(Report):
    areas: list = field(default_factory=list)
    limit_um: float = 0.0

    @property
    def farthest(self):
        """The N+ area that reaches farthest from its nearest tie."""
        return max(self.areas, key=lambda area: area.farthest_um, default=None)


def disk(radius):
    """A polygon inside the circle of the radius, with a vertex on each axis.

    Growing by it never reaches past the radius, and reaches it exactly along x and y.
    """
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * index / DISK_POINTS)),
                                round(radius * math.sin(2 * math.pi * index / DISK_POINTS)))
                       for index in range(DISK_POINTS)])


def grown(ties, radius):
    """Every point within the radius of a tie: the ties, a band of the radius on each side of every edge
    and a disk around every vertex. That is the Minkowski sum with the disk, built in far less time.
    """
    found = ties.dup()
    found += ties.edges().extended(0, 0, radius, radius, False)
    shape = disk(radius)
    for polygon in ties.each():
        contours = [polygon.each_point_hull(), *(polygon.each_point_hole(hole) for hole in range(polygon.holes()))]
        for contour in contours:
            for point in contour:
                found.insert(shape.moved(point.x, point.y))
    return found


def covered(area, ties, radius):
    if radius == 0:
        return (area - ties).is_empty()
    return (area - grown(ties, radius) - ties).is_empty()


def farthest(area, ties):
    """The distance in database units from the farthest point of an area to the nearest tie, to STEP_DBU."""
    if covered(area, ties, 0):
        return 0
    low, high = 0, STEP_DBU
    while not covered(area, ties, high):
        low, high = high, high * 2
    while high - low > STEP_DBU:
        middle = (low + high) // 2
        if covered(area, ties, middle):
            high = middle
        else:
            low = middle
    return high


def check(gds, name=None):
    return run(_check, Result(), gds, name)


def _check(gds, name, result):
    numbers = kit_layers(LAYERS)
    result.limit_um = kit_rule(RULE)
    layout, top = read_gds(gds, name)
    layers = flat(layout, top, numbers)
    limit = round(result.limit_um / layout.dbu)

    # N+ and contacted p+ outside the n-wells
    nplus = layers["Activ"] - layers["pSD"] - layers["NWell"]
    ties = ((layers["Activ"] & layers["pSD"]) - layers["NWell"]).merged().interacting(layers["Cont"])
    if nplus.is_empty():
        result.lines.append("no N+ area outside an n-well, so there is nothing to check")
        return

    chip = db.Region(top.bbox())
    wells = (layers["nBuLay"] - layers["NWell"]).merged()
    regions = [("substrate", chip - layers["NWell"] - layers["nBuLay"])]
    regions += [(f"the isolated p-well at {position(well.bbox(), layout)}", db.Region(well)) for well in wells.each()]

    # Measure each N+ area against the ties of its own p-region
    for region_name, region in regions:
        areas, near = (nplus & region).merged(), ties & region
        if areas.is_empty():
            continue
        if near.is_empty():
            result.failures.append(f"{region_name}: {areas.count()} N+ areas and no contacted substrate tie")
            continue
        measured = []
        for polygon in areas.each():
            area = Area(position(polygon.bbox(), layout), farthest(db.Region(polygon), near) * layout.dbu)
            measured.append(area)
            if not covered(db.Region(polygon), near, limit):
                result.failures.append(f"the N+ area at {area.where} in {region_name} reaches "
                                       f"{area.farthest_um:.3f} um from the nearest tie, "
                                       f"over the {result.limit_um:g} um of {RULE}")
        result.areas += measured
        worst = max(measured, key=lambda area: area.farthest_um)
        result.lines.append(f"{region_name}: {len(measured)} N+ areas, {near.count()} ties, farthest N+ point "
                            f"{worst.farthest_um:.3f} um from a tie (N+ area at {worst.where}), "
                            f"limit {result.limit_um:g} um")
