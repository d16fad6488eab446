"""Thin layer over klayout.db: rectangles, rings and labels in um on the SKY130 grid."""

import klayout.db as kdb

from kirlo.tech import LAYERS, DBU, dbu


class Box:
    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0 = min(x0, x1), min(y0, y1)
        self.x1, self.y1 = max(x0, x1), max(y0, y1)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def __repr__(self):
        return f"Box({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


class Canvas:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.internal = set()      # labels of nets that are not ports
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = LAYERS[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def rect(self, layer, x0, y0, x1, y1):
        box = kdb.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1)))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} rectangle at ({x0}, {y0}, {x1}, {y1})")
        self.cell.shapes(self.layer(layer)).insert(box)
        return Box(x0, y0, x1, y1)

    def box(self, layer, box):
        return self.rect(layer, box.x0, box.y0, box.x1, box.y1)

    def ring(self, layer, outer, inner):
        """One polygon with a hole: the closed loop between two boxes."""
        region = kdb.Region(kdb.Box(dbu(outer.x0), dbu(outer.y0), dbu(outer.x1), dbu(outer.y1)))
        region -= kdb.Region(kdb.Box(dbu(inner.x0), dbu(inner.y0), dbu(inner.x1), dbu(inner.y1)))
        self.cell.shapes(self.layer(layer)).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer + ".label")).insert(kdb.Text(text, kdb.Trans(dbu(x), dbu(y))))

    def merge(self):
        """Merge every drawing layer into plain polygons."""
        for name, index in self._index.items():
            if name.endswith(".label"):
                continue
            shapes = self.cell.shapes(index)
            region = kdb.Region(shapes)
            region.merge()
            shapes.clear()
            shapes.insert(region)

    def finish(self):
        """Merge the drawing and move its lower-left corner to the origin."""
        self.merge()
        box = self.cell.bbox()
        self.cell.transform(kdb.Trans(-box.left, -box.bottom))

    def bbox(self):
        box = self.cell.bbox()
        return Box(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)

    def write(self, path):
        self.layout.write(str(path))
