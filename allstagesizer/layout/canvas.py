# Drawing on the top cell

import pya

from . import tech


class LayoutError(RuntimeError):
    """A layout that the generator cannot draw as asked."""


def box(left, bottom, right, top):
    return pya.DBox(left, bottom, right, top)


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.labels = []

    def index(self, name, datatype=None):
        number, drawing = tech.LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def rect(self, name, area, datatype=None):
        if area.width() <= 0 or area.height() <= 0:
            raise LayoutError(f"empty {name} rectangle {area}")
        snapped = pya.Box(tech.snap(area.left), tech.snap(area.bottom), tech.snap(area.right), tech.snap(area.top))
        self.cell.shapes(self.index(name, datatype)).insert(snapped)
        return area

    def label(self, metal, text, x, y):
        """A net name on the metal's label datatype, which Magic and the decks read."""
        position = pya.Trans(tech.snap(x), tech.snap(y))
        self.cell.shapes(self.index(metal, tech.LABEL_DATATYPE)).insert(pya.Text(text, position))
        self.labels.append((metal, text, x, y))

    def pin(self, metal, text, area):
        """A pin shape and its label over drawn metal."""
        self.rect(metal, area)
        self.rect(metal, area, tech.PIN_DATATYPE)
        center = area.center()
        self.label(metal, text, center.x, center.y)

    def cuts(self, cut, area, count=None):
        """Fill an area with an array of cuts; the area is the metal that encloses them."""
        inner = area.enlarged(-cut.enclosure, -cut.enclosure)
        size, space = tech.snap(cut.size), tech.snap(cut.space)
        pitch = size + space
        left, bottom = tech.snap(inner.left), tech.snap(inner.bottom)
        width, height = tech.snap(inner.right) - left, tech.snap(inner.top) - bottom
        columns, rows = (width + space) // pitch, (height + space) // pitch
        if columns < 1 or rows < 1:
            raise LayoutError(f"no room for a {cut.name} cut in {area}")
        if count is not None and columns * rows < count:
            raise LayoutError(f"{area} holds {columns * rows} {cut.name} cuts, under the {count} its current needs")
        grid = tech.snap(tech.GRID_UM)
        x0 = left + (width - (columns * pitch - space)) // 2 // grid * grid
        y0 = bottom + (height - (rows * pitch - space)) // 2 // grid * grid
        shapes = self.cell.shapes(self.index(cut.name))
        for row in range(rows):
            for column in range(columns):
                x, y = x0 + column * pitch, y0 + row * pitch
                shapes.insert(pya.Box(x, y, x + size, y + size))
        return columns * rows

    def stack(self, lower, upper, area, milliamps=None):
        """Metal on every layer from lower to upper over an area, joined by full via arrays."""
        for cut in tech.cuts_between(lower, upper):
            count = tech.cuts_needed(cut, milliamps) if milliamps else None
            self.cuts(cut, area, count)
        start, stop = tech.METALS.index(lower), tech.METALS.index(upper)
        for metal in tech.METALS[start:stop + 1]:
            self.rect(metal, area)

    def place(self, child, x, y, rotation=0):
        """Place a cell so that its bounding box starts at (x, y) after the rotation."""
        turn = pya.Trans(rotation, False, 0, 0)
        turned = child.bbox().transformed(turn)
        displacement = pya.Vector(tech.snap(x) - turned.left, tech.snap(y) - turned.bottom)
        instance = pya.CellInstArray(child.cell_index(), pya.Trans(rotation, False, displacement))
        self.cell.insert(instance)
        return pya.Trans(rotation, False, displacement)


def shapes_of(layout, cell, name, transform=None):
    """Boxes of one layer in a cell and its children, in um and sorted."""
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        area = iterator.shape().bbox().transformed(iterator.trans())
        if transform is not None:
            area = area.transformed(transform)
        found.append(area.to_dtype(layout.dbu))
        iterator.next()
    return sorted(found, key=lambda found_box: (found_box.left, found_box.bottom, found_box.right, found_box.top))


def extent(layout, cell, name, transform=None):
    found = shapes_of(layout, cell, name, transform)
    if not found:
        raise LayoutError(f"cell {cell.name} has no {name}")
    whole = found[0]
    for area in found[1:]:
        whole = whole + area
    return whole
