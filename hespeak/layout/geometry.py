"""Layers, via stacks and PCell access for IHP SG13G2 layouts."""

import klayout.db as db

LIBRARY = "SG13_dev"

# (layer, datatype) of the kit's layer map
METAL = {
    1: (8, 0),
    2: (10, 0),
    3: (30, 0),
    4: (50, 0),
    5: (67, 0),
    6: (126, 0),
    7: (134, 0),
}
VIA1 = (19, 0)
VIA2 = (29, 0)
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# cut layer above each metal level, with size, space and enclosures in um
# (below, above); TopMetal1 and TopMetal2 are levels 6 and 7. Vias 1 to 4 use
# the 0.29 um array space both ways, which large arrays need in one direction.
CUTS = {
    1: (VIA1, 0.19, 0.29, 0.05, 0.05),
    2: (VIA2, 0.19, 0.29, 0.05, 0.05),
    3: ((49, 0), 0.19, 0.29, 0.05, 0.05),
    4: ((66, 0), 0.19, 0.29, 0.05, 0.05),
    5: ((125, 0), 0.42, 0.42, 0.10, 0.42),
    6: ((133, 0), 0.90, 1.06, 0.50, 0.50),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(value):
    """Format a length in um as the PCells want it, e.g. '5u'."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


class Canvas:
    """A top cell with helpers to draw boxes, cuts, labels and kit PCells."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self._layers = {}

    def layer(self, pair):
        if pair not in self._layers:
            self._layers[pair] = self.layout.layer(pair[0], pair[1])
        return self._layers[pair]

    def box(self, pair, left, bottom, right, top):
        box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.top.shapes(self.layer(pair)).insert(box)
        return box

    def metal(self, level, left, bottom, right, top):
        return self.box(METAL[level], left, bottom, right, top)

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, LIBRARY, params)
        if cell is None:
            raise RuntimeError(f"kit PCell {LIBRARY}.{name} could not be made; is KLAYOUT_PATH set?")
        trans = db.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return instance

    def cuts(self, level, left, bottom, right, top):
        """Fill a box with the largest regular array of cuts from level to level + 1."""
        pair, size, space, enclose_below, enclose_above = CUTS[level]
        margin = max(enclose_below, enclose_above)
        inner_left, inner_right = left + margin, right - margin
        inner_bottom, inner_top = bottom + margin, top - margin
        columns = int((inner_right - inner_left + space) // (size + space))
        rows = int((inner_top - inner_bottom + space) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"box {left},{bottom},{right},{top} is too small for cuts above level {level}")
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        start_x = snap(inner_left + (inner_right - inner_left - span_x) / 2)
        start_y = snap(inner_bottom + (inner_top - inner_bottom - span_y) / 2)
        for column in range(columns):
            for row in range(rows):
                x = start_x + column * (size + space)
                y = start_y + row * (size + space)
                self.box(pair, x, y, x + size, y + size)

    def stack(self, lowest, highest, left, bottom, right, top):
        """Metal on every level from lowest to highest, joined by cut arrays."""
        for level in range(lowest, highest + 1):
            self.metal(level, left, bottom, right, top)
        for level in range(lowest, highest):
            self.cuts(level, left, bottom, right, top)

    def label(self, level, name, left, bottom, right, top):
        """A port: pin shape and text on the metal's pin and label layers."""
        number = METAL[level][0]
        self.box((number, PIN_DATATYPE), left, bottom, right, top)
        text = db.DText(name, db.DTrans(snap((left + right) / 2), snap((bottom + top) / 2)))
        self.top.shapes(self.layer((number, TEXT_DATATYPE))).insert(text)

    def write(self, path):
        self.layout.write(str(path))


def instance_box(canvas, instance, pair):
    """Bounding box in um of one layer of a placed instance."""
    region = db.Region(instance.cell.begin_shapes_rec(canvas.layer(pair)))
    box = region.bbox().transformed(instance.cplx_trans)
    return box.to_dtype(canvas.layout.dbu)


def instance_texts(canvas, instance, pair):
    """Texts of one layer of a placed instance, as name -> position in um."""
    found = {}
    shapes = instance.cell.begin_shapes_rec(canvas.layer(pair))
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans()).transformed(instance.cplx_trans)
            point = text.position().to_dtype(canvas.layout.dbu)
            found[shape.text_string] = point
        shapes.next()
    return found


def instance_ring(canvas, instance, pair):
    """Outer and inner boxes in um of the closed ring on one layer of a placed instance."""
    region = db.Region(instance.cell.begin_shapes_rec(canvas.layer(pair))).merged()
    rings = [polygon for polygon in region.each() if polygon.holes() > 0]
    if not rings:
        raise RuntimeError(f"{instance.cell.name} draws no closed ring on layer {pair[0]}/{pair[1]}")
    ring = max(rings, key=lambda polygon: polygon.bbox().area())
    inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
    outer = ring.bbox()
    trans, dbu = instance.cplx_trans, canvas.layout.dbu
    return outer.transformed(trans).to_dtype(dbu), inner.transformed(trans).to_dtype(dbu)


def instance_pins(canvas, instance, pair):
    """Merged pin shapes of one layer of a placed instance, as boxes in um."""
    region = db.Region(instance.cell.begin_shapes_rec(canvas.layer(pair))).merged()
    region.transform(instance.cplx_trans)
    return [polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in region.each()]
