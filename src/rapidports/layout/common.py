"""Shapes, labels and argument checks shared by the primitives"""

import math
from pathlib import Path

import klayout.db as db

from rapidports import tech


class LayoutError(ValueError):
    pass


def nm(value):
    """um to database units, which must fall on the manufacturing grid."""
    units = round(value * 1000)
    if abs(units - value * 1000) > 1e-6 or units % 5:
        raise LayoutError(f"{value} um is off the 0.005 um grid")
    return units


def snap_up(value):
    return math.ceil(round(value * 1000, 6) / 5) * 5 / 1000


def snap_down(value):
    return math.floor(round(value * 1000, 6) / 5) * 5 / 1000


def kit_rules(kit):
    try:
        return tech.load(kit)
    except tech.UnknownKit as error:
        raise LayoutError(str(error)) from None


# Layouts made for a primitive called without one. The list keeps them alive
# while their cells are in use, because klayout frees a layout with no reference.
_OWNED = []


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    _OWNED.append(layout)
    return layout


class Sketch:
    """A cell under construction, with coordinates in um."""

    def __init__(self, layout, name, kit="sky130", cell=None):
        self.kit = kit_rules(kit)
        self.layout = layout
        self.cell = cell or layout.create_cell(name)
        self.ports = {}

    def layer(self, name):
        return self.layout.layer(*self.kit.LAYERS[name])

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        if right - left <= 0 or top - bottom <= 0:
            raise LayoutError(f"empty {layer} box ({x1}, {y1}, {x2}, {y2})")
        shape = db.Box(nm(left), nm(bottom), nm(right), nm(top))
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*self.kit.LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))
        self.ports.setdefault(text, []).append((layer, x, y))

    def outline(self, x1, y1, x2, y2):
        self.box("boundary", x1, y1, x2, y2)

    def place(self, child, x=0.0, y=0.0, mirror_x=False, rotation=0):
        transform = db.Trans(rotation, mirror_x, nm(x), nm(y))
        return self.cell.insert(db.CellInstArray(child.cell_index(), transform))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layer(layer)))


def labels(cell, kit="sky130"):
    """The port texts drawn in a cell itself: (name, label layer, position in dbu)."""
    layout = cell.layout()
    found = []
    for layer in kit_rules(kit).LABELS.values():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.each_shape(index):
            if shape.is_text():
                found.append((shape.text.string, layer, shape.text.trans.disp))
    return found


def boundary_box(cell, kit="sky130"):
    rules = kit_rules(kit)
    layer = cell.layout().find_layer(*rules.LAYERS["boundary"])
    if layer is None:
        raise LayoutError(f"cell {cell.name} has no outline")
    box = db.Region(cell.begin_shapes_rec(layer)).bbox()
    if box.empty():
        raise LayoutError(f"cell {cell.name} has no outline")
    return box


def read_gds(path, error=LayoutError):
    """A layout read from a file, or error raised when the file is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path} can't be read: {failure}") from None
    return layout
