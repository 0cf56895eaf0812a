"""Abutment check of placed cells"""

import argparse
import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from rapidports.layout.common import LayoutError, boundary_box, kit_rules, nm, read_gds

@dataclass(frozen=True)
class Violation:
    kind: str
    instances: tuple
    x: float
    y: float
    text: str

    def __str__(self):
        return self.text


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    point: db.Point


class Placed:
    """One member of the array, with its outline and edge ports in the array's coordinates."""

    def __init__(self, index, cell, trans, outline, ports):
        self.index = index
        self.cell = cell
        self.outline = trans * outline
        self.ports = [Port(port.name, port.layer, trans * port.point) for port in ports]
        self.slot = (0, 0)
        self.span = (1, 1)

    @property
    def name(self):
        row, column = self.slot[1], self.slot[0]
        return f"{self.cell.name} #{self.index} (row {row}, column {column})"


def _on_outline(point, box):
    inside_x = box.left <= point.x <= box.right
    inside_y = box.bottom <= point.y <= box.top
    on_x = point.x in (box.left, box.right) and inside_y
    on_y = point.y in (box.bottom, box.top) and inside_x
    return on_x or on_y


def _projections(point, polygon, box):
    """Points where a label inside polygon projects onto the outline edges that the polygon touches.

    Metal that runs along an edge, such as a rail, is longer on the edge than it reaches
    inwards. Its labels may stand anywhere along it, so its port is the middle of its stretch
    of edge, where the strip of a neighbour that abuts it along its whole length has its own.
    """
    found = []
    extent = polygon.bbox()
    for edge in polygon.each_edge():
        low_x, high_x = sorted((edge.p1.x, edge.p2.x))
        low_y, high_y = sorted((edge.p1.y, edge.p2.y))
        if low_x == high_x and low_x in (box.left, box.right) and low_y <= point.y <= high_y:
            strip = high_y - low_y > extent.width()
            found.append(db.Point(low_x, (low_y + high_y) // 2 if strip else point.y))
        if low_y == high_y and low_y in (box.bottom, box.top) and low_x <= point.x <= high_x:
            strip = high_x - low_x > extent.height()
            found.append(db.Point((low_x + high_x) // 2 if strip else point.x, low_y))
    return found


def edge_ports(cell, kit="sky130"):
    """Ports of a cell that lie on its outline edge, in the cell's own coordinates.

    A label text on the outline edge is a port where it stands. A label inside a shape of
    its metal that reaches the outline edge is also a port, at the label's projection onto
    that edge, provided the metal covers that projected point.
    """
    rules = kit_rules(kit)
    layout = cell.layout()
    outline = _outline(cell, kit)
    clip = db.Region(outline)
    ports = set()
    for layer, purpose in rules.LABELS.items():
        label_index = layout.find_layer(*purpose)
        if label_index is None:
            continue
        labels = []
        shapes = cell.begin_shapes_rec(label_index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                labels.append((text.string, db.Point(text.x, text.y)))
            shapes.next()

        # take labels standing on the edge
        for name, point in labels:
            if _on_outline(point, outline):
                ports.add(Port(name, layer, point))

        # project labels of metal reaching the edge
        metal_index = layout.find_layer(*rules.LAYERS[layer]) if layer in rules.LAYERS else None
        if metal_index is None:
            continue
        metal = (db.Region(cell.begin_shapes_rec(metal_index)) & clip).merged()
        polygons = list(metal.each())
        for name, point in labels:
            for polygon in polygons:
                if polygon.bbox().contains(point) and polygon.inside(point):
                    for projected in _projections(point, polygon, outline):
                        ports.add(Port(name, layer, projected))
    return sorted(ports, key=lambda port: (port.layer, port.point.x, port.point.y, port.name))


def _outline(cell, kit):
    box = boundary_box(cell, kit)
    layout = cell.layout()
    index = layout.find_layer(*kit_rules(kit).LAYERS["boundary"])

    # Count the merged polygons by iterating, because Region.count() on a placed cell's
    # layer counts its shapes once for every placement in the layout.
    merged = list(db.Region(cell.begin_shapes_rec(index)).merged().each())
    if len(merged) != 1 or not merged[0].is_box():
        raise LayoutError(f"cell {cell.name} has an outline that is not one box")
    return box


def _placements(array, kit):
    children = {}
    placed = []
    for instance in array.each_inst():
        if instance.is_complex():
            raise LayoutError(f"instance of {instance.cell.name} in {array.name} is scaled or turned off the 90 degree steps")
        child = instance.cell
        if child.cell_index() not in children:
            children[child.cell_index()] = (_outline(child, kit), edge_ports(child, kit))
        outline, ports = children[child.cell_index()]
        for trans in instance.cell_inst.each_trans():
            placed.append(Placed(len(placed), child, trans, outline, ports))
    if not placed:
        raise LayoutError(f"cell {array.name} holds no instances")
    return placed


class _Units:
    def __init__(self, dbu):
        self.dbu = dbu
        self.digits = max(0, -math.floor(math.log10(dbu) + 1e-9))

    def um(self, value):
        return round(value * self.dbu, self.digits)

    def text(self, value):
        return f"{value * self.dbu:.{self.digits}f}"

    def point(self, x, y):
        return f"({self.text(x)}, {self.text(y)})"


def _grid(placed, pitch, origin, units):
    """Give every member its nearest grid slot and report the members off the grid."""
    found = []
    first = placed[0]
    if pitch is None:
        pitch_x, pitch_y = first.outline.width(), first.outline.height()
    else:
        pitch_x, pitch_y = (nm(value) for value in pitch)
    if pitch_x <= 0 or pitch_y <= 0:
        raise LayoutError(f"the pitch must be positive, not {units.point(pitch_x, pitch_y)} um")
    if origin is None:
        origin_x, origin_y = first.outline.left, first.outline.bottom
    else:
        origin_x, origin_y = (nm(value) for value in origin)

    for member in placed:
        box = member.outline
        column = round((box.left - origin_x) / pitch_x)
        row = round((box.bottom - origin_y) / pitch_y)
        member.slot = (column, row)
        member.span = (max(1, round(box.width() / pitch_x)), max(1, round(box.height() / pitch_y)))
        offset_x = box.left - origin_x - column * pitch_x
        offset_y = box.bottom - origin_y - row * pitch_y
        if offset_x or offset_y:
            found.append(Violation(
                "off grid", (member.name,), units.um(box.left), units.um(box.bottom),
                f"{member.name} is off the grid by {units.point(offset_x, offset_y)} um "
                f"with its corner at {units.point(box.left, box.bottom)} um"))
    return found


def _touching_pairs(placed):
    """Pairs of members whose outlines meet or overlap, found through a coarse bucket grid."""
    size_x = max(member.outline.width() for member in placed)
    size_y = max(member.outline.height() for member in placed)
    buckets = defaultdict(list)
    for member in placed:
        box = member.outline
        for bucket_x in range(box.left // size_x, box.right // size_x + 1):
            for bucket_y in range(box.bottom // size_y, box.top // size_y + 1):
                buckets[(bucket_x, bucket_y)].append(member.index)
    pairs = set()
    for members in buckets.values():
        for position, first in enumerate(members):
            for second in members[position + 1:]:
                pairs.add((min(first, second), max(first, second)))
    return sorted(pairs)


def _overlaps(placed, pairs, units):
    found = []
    for first, second in pairs:
        a, b = placed[first].outline, placed[second].outline
        left, right = max(a.left, b.left), min(a.right, b.right)
        bottom, top = max(a.bottom, b.bottom), min(a.top, b.top)
        if right > left and top > bottom:
            names = (placed[first].name, placed[second].name)
            found.append(Violation(
                "overlap", names, units.um(left), units.um(bottom),
                f"{names[0]} and {names[1]} overlap by {units.text(right - left)} x {units.text(top - bottom)} um "
                f"from {units.point(left, bottom)} to {units.point(right, top)} um"))
    return found


def _gaps(placed, units):
    """Report grid neighbours that do not meet, looking right and up from every member."""
    found = []
    by_slot = defaultdict(list)
    for member in placed:
        by_slot[member.slot].append(member)
    widest = max(member.span[0] for member in placed)
    tallest = max(member.span[1] for member in placed)

    for member in placed:
        column, row = member.slot
        span_x, span_y = member.span
        box = member.outline

        # look right
        for other_row in range(row - tallest + 1, row + span_y):
            for other in by_slot.get((column + span_x, other_row), []):
                if other_row + other.span[1] <= row:
                    continue
                gap = other.outline.left - box.right
                if gap > 0:
                    names = (member.name, other.name)
                    y = max(box.bottom, other.outline.bottom)
                    found.append(Violation(
                        "gap", names, units.um(box.right), units.um(y),
                        f"gap of {units.text(gap)} um between {names[0]} and {names[1]} "
                        f"from x = {units.text(box.right)} to {units.text(other.outline.left)} um"))

        # look up
        for other_column in range(column - widest + 1, column + span_x):
            for other in by_slot.get((other_column, row + span_y), []):
                if other_column + other.span[0] <= column:
                    continue
                gap = other.outline.bottom - box.top
                if gap > 0:
                    names = (member.name, other.name)
                    x = max(box.left, other.outline.left)
                    found.append(Violation(
                        "gap", names, units.um(x), units.um(box.top),
                        f"gap of {units.text(gap)} um between {names[0]} and {names[1]} "
                        f"from y = {units.text(box.top)} to {units.text(other.outline.bottom)} um"))
    return found


def _shared_edge(a, b):
    """The segment two touching outlines share, as (vertical, position, low, high), or None."""
    left, right = max(a.left, b.left), min(a.right, b.right)
    bottom, top = max(a.bottom, b.bottom), min(a.top, b.top)
    if left == right and top > bottom:
        return True, left, bottom, top
    if bottom == top and right > left:
        return False, bottom, left, right
    return None


def _ports_on(member, edge):
    vertical, position, low, high = edge
    ports = defaultdict(set)
    for port in member.ports:
        along, across = (port.point.y, port.point.x) if vertical else (port.point.x, port.point.y)
        if across == position and low <= along <= high:
            ports[(port.layer, port.point.x, port.point.y)].add(port.name)
    return ports


def _port_matches(placed, pairs, units):
    found = []
    for first, second in pairs:
        a, b = placed[first], placed[second]
        edge = _shared_edge(a.outline, b.outline)
        if edge is None:
            continue
        sides = {a: _ports_on(a, edge), b: _ports_on(b, edge)}

        # report ports with no partner
        for member, other in ((a, b), (b, a)):
            for (layer, x, y), names in sorted(sides[member].items()):
                if (layer, x, y) not in sides[other]:
                    label = "/".join(sorted(names))
                    found.append(Violation(
                        "port", (member.name, other.name), units.um(x), units.um(y),
                        f"port {label} ({layer}) of {member.name} at {units.point(x, y)} um "
                        f"has no partner in {other.name}"))

        # report partners on another net
        for key, names in sorted(sides[a].items()):
            partners = sides[b].get(key)
            if partners is not None and not names & partners:
                layer, x, y = key
                found.append(Violation(
                    "net", (a.name, b.name), units.um(x), units.um(y),
                    f"port {'/'.join(sorted(names))} ({layer}) of {a.name} meets {'/'.join(sorted(partners))} "
                    f"of {b.name} at {units.point(x, y)} um"))
    return found


def check(source, top=None, pitch=None, origin=None, kit="sky130"):
    """Abutment violations of the instances in an array cell, or in cell top of a GDS file.

    The pitch (width, height) and origin (x, y) are in um. An instance's position is the
    lower-left corner of its placed outline. Without them, the pitch is the outline size of
    the first instance's cell and the origin is that instance's position.
    """
    rules = kit_rules(kit)
    if isinstance(source, db.Cell):
        layout, array = source.layout(), source
    else:
        layout, array = _read(source, top)
    if abs(layout.dbu - rules.DBU) > 1e-12:
        raise LayoutError(f"{array.name} has a database unit of {layout.dbu} um, not the kit's {rules.DBU} um")
    units = _Units(layout.dbu)
    placed = _placements(array, kit)
    pairs = _touching_pairs(placed)
    found = _grid(placed, pitch, origin, units)
    found += _overlaps(placed, pairs, units)
    found += _gaps(placed, units)
    found += _port_matches(placed, pairs, units)
    return found


def _read(path, top):
    path = Path(path)
    if top is None:
        raise LayoutError(f"name the top cell to check in {path}")
    layout = read_gds(path)
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path} holds no cell {top}")
    return layout, cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that the instances of an array abut")
    parser.add_argument("gds", type=Path)
    parser.add_argument("top")
    parser.add_argument("--pitch", type=float, nargs=2, metavar=("WIDTH", "HEIGHT"), help="grid pitch in um")
    parser.add_argument("--origin", type=float, nargs=2, metavar=("X", "Y"), help="grid origin in um")
    parser.add_argument("--kit", default="sky130")
    arguments = parser.parse_args(argv)
    try:
        found = check(arguments.gds, arguments.top, arguments.pitch, arguments.origin, arguments.kit)
    except LayoutError as error:
        print(f"abutment: {error}", file=sys.stderr)
        return 2
    for violation in found:
        print(f"abutment: {violation}")
    if found:
        print(f"abutment: {len(found)} violations in {arguments.top}")
        return 1
    print(f"abutment: no violations in {arguments.top}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
