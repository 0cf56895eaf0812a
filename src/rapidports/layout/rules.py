"""Latch-up tap rules"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from rapidports import tech
from rapidports.layout.common import read_gds


class RuleError(ValueError):
    pass


# Device and tap kind of each latch-up rule, and the tap with its article
KINDS = {"LU.3": ("p diffusion", "n tap", "an n tap"), "LU.2": ("n diffusion", "p tap", "a p tap")}


def _count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


@dataclass
class Well:
    name: str
    rule: str
    limit: float
    box: db.DBox | None = None
    devices: int = 0
    taps: int = 0
    distance: float | None = None
    where: db.DPoint | None = None


@dataclass
class Report:
    path: Path
    top: str
    slices: list = field(default_factory=list)
    wells: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    ring: db.DBox | None = None

    @property
    def passed(self):
        return not self.problems

    @property
    def worst(self):
        measured = [well for well in self.wells if well.distance is not None]
        return max(measured, key=lambda well: well.distance, default=None)

    def lines(self):
        found = _count(len(self.slices), "slice") if self.slices else "no slices"
        lines = [f"{self.path}: top {self.top}, {found}"]
        for well in self.wells:
            device, tap, nearest = KINDS[well.rule]
            place = well.name if well.box is None else f"{well.name} {_box_text(well.box)}"
            limit = f"limit {well.limit:.3f} um ({well.rule})"
            if not well.devices:
                lines.append(f"{place}: no {device}, {limit}")
            elif not well.taps:
                lines.append(f"{place}: {_count(well.devices, device)} and no {tap}, {limit}")
            else:
                lines.append(f"{place}: {device} up to {well.distance:.3f} um from {nearest}, "
                             f"worst at {_point_text(well.where)}, {limit}")
        if self.ring is not None:
            lines.append(f"guard ring {_box_text(self.ring)} closed")
        lines += self.problems
        lines.append("PASS" if self.passed else f"FAIL ({len(self.problems)} problems)")
        return lines


def _point_text(point):
    return f"({point.x:.3f}, {point.y:.3f})"


def _box_text(box):
    return f"{_point_text(box.p1)}-{_point_text(box.p2)}"


# Layout under the top cell

@dataclass
class Slice:
    path: str
    outline: db.Region

    def label(self, dbu):
        corner = self.outline.bbox().to_dtype(dbu).p1
        return f"{self.path} at {_point_text(corner)}"


class Block:
    """Flattened layers and placed slices of one top cell, in database units."""

    def __init__(self, layout, top, rules, slice_prefix):
        self.layout = layout
        self.top = top
        self.rules = rules
        self.dbu = layout.dbu
        self.nwell = nwell = self._flat("nwell")
        diffusion = self._flat("diff")
        taps = self._flat("tap")
        self.ntap = taps & nwell
        self.ptap = taps - nwell
        self.pdiff = diffusion & nwell
        self.ndiff = diffusion - nwell
        self.slices = self._find_slices(slice_prefix)

    def units(self, value):
        return round(value / self.dbu)

    def _flat(self, name):
        index = self.layout.find_layer(*self.rules.LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def _outline(self, cell):
        index = self.layout.find_layer(*self.rules.LAYERS["boundary"])
        if index is None:
            return db.Region()
        own = db.Region(cell.shapes(index))
        return (own if not own.is_empty() else db.Region(cell.begin_shapes_rec(index))).merged()

    def _find_slices(self, prefix):
        if self.top.name.startswith(prefix):
            return [Slice(self.top.name, self._outline(self.top))]
        marked = {cell.cell_index() for cell in self.layout.each_cell() if cell.name.startswith(prefix)}
        outlines = {}
        found = []

        def walk(cell, trans, path):
            for instance in cell.each_inst():
                child = instance.cell
                index = child.cell_index()
                holds_slices = index in marked or not marked.isdisjoint(child.called_cells())
                if not holds_slices:
                    continue
                for placement in instance.cell_inst.each_cplx_trans():
                    placed = trans * placement
                    name = f"{path}/{child.name}"
                    if index in marked:
                        if index not in outlines:
                            outlines[index] = self._outline(child)
                        found.append(Slice(name, outlines[index].transformed(placed)))
                    else:
                        walk(child, placed, name)

        walk(self.top, db.ICplxTrans(), self.top.name)
        return found


# Distances from devices to taps

def _trapezoids(polygon):
    """Horizontal trapezoids of a polygon, one row (bottom, top, left and right at the bottom,
    left and right at the top) each."""
    rows = []
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        points = [(point.x, point.y) for point in piece.each_point()]
        bottom = min(y for _, y in points)
        top = max(y for _, y in points)
        low = [x for x, y in points if y == bottom]
        high = [x for x, y in points if y == top]
        rows.append((bottom, top, min(low), max(low), min(high), max(high)))
    return np.array(rows, dtype=float).reshape(-1, 6)


def _corners(cells):
    bottom, top, left_low, right_low, left_high, right_high = cells.T
    xs = np.stack([left_low, right_low, right_high, left_high], axis=1)
    ys = np.stack([bottom, bottom, top, top], axis=1)
    return np.stack([xs, ys], axis=2)


def _split(cells):
    bottom, top, left_low, right_low, left_high, right_high = cells.T
    middle = (bottom + top) / 2
    left_middle = (left_low + left_high) / 2
    right_middle = (right_low + right_high) / 2
    center_low = (left_low + right_low) / 2
    center_middle = (left_middle + right_middle) / 2
    center_high = (left_high + right_high) / 2
    return np.concatenate([
        np.stack([bottom, middle, left_low, center_low, left_middle, center_middle], axis=1),
        np.stack([bottom, middle, center_low, right_low, center_middle, right_middle], axis=1),
        np.stack([middle, top, left_middle, center_middle, left_high, center_high], axis=1),
        np.stack([middle, top, center_middle, right_middle, center_high, right_high], axis=1),
    ])


def _distances(points, edges):
    """Distance from each point to each tap piece, which is exact for points outside the pieces."""
    start = edges[..., :2]
    step = edges[..., 2:] - start
    length = np.maximum((step ** 2).sum(axis=-1), 1e-12)
    found = np.empty((len(points), len(edges)))
    chunk = max(1, 500_000 // max(1, edges.shape[0] * edges.shape[1]))
    for first in range(0, len(points), chunk):
        offset = points[first:first + chunk, None, None, :] - start
        along = np.clip((offset * step).sum(axis=-1) / length, 0.0, 1.0)
        gap = offset - along[..., None] * step
        found[first:first + chunk] = np.sqrt((gap ** 2).sum(axis=-1)).min(axis=-1)
    return found


def _circle(radius, sides):
    turn = 2 * math.pi / sides
    return db.Polygon([db.Point(round(radius * math.cos(turn * step)), round(radius * math.sin(turn * step)))
                       for step in range(sides)])


class Distances:
    """Largest distance from devices to their nearest tap, in database units.

    Grown taps are cheap Region operations, so they bracket the worst distance and pick the few
    devices that may reach it, and only those are measured exactly. Taps sized by a reach at least
    a and at most 2a, because the default sizing mode caps each corner at a square. Taps summed with
    a polygon of SIDES corners on the circle of radius a reach at least a cos(pi/SIDES) - 1 and at
    most a + 1, because the corners are rounded to the database grid.
    """

    SIDES = 32
    INNER = math.cos(math.pi / SIDES)
    TOLERANCE = 0.01
    SPLITS = 64

    def __init__(self, devices, taps):
        self.devices = devices.merged()
        self.taps = taps.merged()
        self.bound = None
        rows = np.concatenate([_trapezoids(polygon) for polygon in self.taps.each()])
        corners = _corners(rows)
        self.edges = np.concatenate([corners, np.roll(corners, -1, axis=1)], axis=2)
        self.boxes = np.stack([corners[..., 0].min(axis=1), corners[..., 1].min(axis=1),
                               corners[..., 0].max(axis=1), corners[..., 1].max(axis=1)], axis=1)
        self.overlapped = set(self.devices.overlapping(self.taps).each())

    def _grown(self, radius, taps=None):
        taps = self.taps if taps is None else taps
        if radius < 1:
            return taps
        return taps.minkowski_sum(_circle(radius, self.SIDES)).merged()

    @staticmethod
    def _bracket(devices, grow, low, high, precision):
        """Radii low and high, narrowed to the precision given, such that the taps grown by high
        hold every device and those grown by low do not."""
        while high - low > max(1, high * precision):
            middle = (low + high) // 2
            if (devices - grow(middle)).is_empty():
                high = middle
            else:
                low = middle
        return low, high

    def farthest(self, polygon):
        """Point of a device farthest from the taps, and its distance.

        Cells of the device are split until no cell can hold a point farther than the best
        corner found. The distance to one convex tap piece is convex, so its largest value over
        a cell lies on a corner of the cell, and the least of these over the pieces bounds the cell.
        """
        if polygon in self.overlapped:
            cells = [_trapezoids(piece) for piece in (db.Region(polygon) - self.taps).each()]
            if not cells:
                center = polygon.bbox().center()
                return 0.0, db.DPoint(center.x, center.y)
            cells = np.concatenate(cells)
        else:
            cells = _trapezoids(polygon)
        box = polygon.bbox()
        margin = self.bound
        near = ((self.boxes[:, 0] <= box.right + margin) & (self.boxes[:, 2] >= box.left - margin)
                & (self.boxes[:, 1] <= box.top + margin) & (self.boxes[:, 3] >= box.bottom - margin))
        edges = self.edges[near] if near.any() else self.edges
        best, where = -1.0, None
        for _ in range(self.SPLITS):
            corners = _corners(cells)
            distance = _distances(corners.reshape(-1, 2), edges).reshape(len(cells), 4, len(edges))
            nearest = distance.min(axis=2)
            cell, corner = np.unravel_index(nearest.argmax(), nearest.shape)
            if nearest[cell, corner] > best:
                best = float(nearest[cell, corner])
                where = corners[cell, corner]
            bound = distance.max(axis=1).min(axis=1)
            cells = cells[bound > best + self.TOLERANCE]
            if not len(cells):
                break
            cells = _split(cells)
        return best, db.DPoint(*where)

    def worst(self):
        """Largest distance of any device, and where it is."""

        # bracket with squares
        span = self.devices.bbox() + self.taps.bbox()
        low, high = self._bracket(self.devices, self.taps.sized, -1, max(span.width(), span.height()), 1 / 64)
        if high == 0:
            self.bound = 0
            center = self.devices.bbox().center()
            return 0.0, db.DPoint(center.x, center.y)

        # narrow with polygons on the devices that may be the worst, which lies beyond low and within 2 high
        candidates = self.devices.not_inside(self._grown(low - 1))
        ceiling = math.ceil((2 * high + 1) / self.INNER) + 1
        near = self.taps.interacting(candidates.sized(ceiling + 1))
        low, high = self._bracket(candidates, lambda radius: self._grown(radius, near), low - 1, ceiling, 1 / 256)
        self.bound = high + 1
        floor = math.floor(self.INNER * low - 1)
        finalists = candidates.not_inside(self._grown(floor - 1, near))

        # measure the finalists exactly
        return max((self.farthest(device) for device in finalists.each()), key=lambda found: found[0])

    def beyond(self, limit):
        """Devices farther than limit from every tap, with their farthest points and distances."""
        if self.bound is None:
            self.worst()
        found = []
        for device in self.devices.not_inside(self._grown(limit - 1)).each():
            distance, where = self.farthest(device)
            if distance > limit:
                found.append((distance, where))
        return sorted(found, key=lambda item: (-item[0], item[1].x, item[1].y))


# Rules

def _slice_taps(block, report):
    dbu = block.dbu
    boundary = "/".join(str(number) for number in block.rules.LAYERS["boundary"])
    for placed in block.slices:
        label = placed.label(dbu) if not placed.outline.is_empty() else placed.path
        report.slices.append(label)
        if placed.outline.is_empty():
            report.problems.append(f"slice {label} has no outline on {boundary}")
            continue
        for kind, taps in (("n tap", block.ntap), ("p tap", block.ptap)):
            if (taps & placed.outline).is_empty():
                report.problems.append(f"slice {label} has no {kind} inside its outline")


def _measure(block, well, devices, taps, problems):
    device, tap, _ = KINDS[well.rule]
    within = well.name if well.box is not None else f"the {well.name}"
    well.devices = devices.count()
    well.taps = taps.count()
    if devices.is_empty():
        return
    if taps.is_empty():
        problems.append(f"{well.rule}: {within} holds {_count(well.devices, device)} and no {tap}")
        return
    limit = block.units(well.limit)
    distances = Distances(devices, taps)
    distance, where = distances.worst()
    dbu = block.dbu
    well.distance = distance * dbu
    well.where = db.DPoint(where.x * dbu, where.y * dbu)
    if distance <= limit:
        return
    for distance, where in distances.beyond(limit):
        point = _point_text(db.DPoint(where.x * dbu, where.y * dbu))
        problems.append(f"{well.rule}: {device} at {point} in {within} lies {distance * dbu:.3f} um "
                        f"from the nearest {tap}, beyond {well.limit:.3f} um")


def _guard_ring(block, report):
    """A p+ tap ring with a hole that holds every other diffusion and tap of the layout."""
    everything = (block.ndiff + block.pdiff + block.ntap + block.ptap).merged()
    rings = [polygon for polygon in block.ptap.each() if polygon.holes()]
    dbu = block.dbu
    if not rings:
        report.problems.append("guard ring: no p tap closes on itself, so nothing is enclosed")
        return
    best = None
    for polygon in rings:
        ring = db.Region(polygon)
        inside = db.Region()
        for hole in range(polygon.holes()):
            inside.insert(db.Polygon([point for point in polygon.each_point_hole(hole)]))
        outside = (everything - ring) - inside
        if best is None or outside.area() < best[1].area():
            best = (polygon, outside)
    polygon, outside = best
    box = polygon.bbox().to_dtype(dbu)
    report.ring = box
    if not outside.is_empty():
        where = next(iter(outside.each())).bbox().center().to_dtype(dbu)
        report.problems.append(f"guard ring: {_count(outside.count(), 'piece')} of diffusion or tap outside "
                               f"the ring {_box_text(box)}, the first at {_point_text(where)}")


def _latch_up(block, report):
    rules = block.rules.RULES
    dbu = block.dbu
    wells = sorted(block.nwell.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    for number, polygon in enumerate(wells, 1):
        region = db.Region(polygon)
        well = Well(f"n-well {number}", "LU.3", rules["LU.3"], box=polygon.bbox().to_dtype(dbu))
        _measure(block, well, block.pdiff & region, block.ntap & region, report.problems)
        report.wells.append(well)

    # The substrate is one p well, since the kit has no deep n-well here.
    substrate = Well("substrate", "LU.2", rules["LU.2"])
    _measure(block, substrate, block.ndiff, block.ptap, report.problems)
    report.wells.append(substrate)


# rules in the order they run
CHECKS = (_slice_taps, _latch_up)


def _open(path, top):
    layout = read_gds(path, RuleError)
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path} holds no cell {top}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"{path} holds {len(tops)} top cells ({names}) and no --top names one")
    return layout, tops[0]


def check(path, top=None, slice_prefix="rf_slice_", kit="sky130", slices=None, ring=False):
    """Latch-up figures and problems of the top cell of a GDS file.

    slices, when given, is the number of slices the layout must hold, so that a renamed
    slice cell can't leave the outline rule with nothing to judge. With ring, the layout
    must also close a p+ guard ring around everything else it holds.
    """
    try:
        rules = tech.load(kit)
    except tech.UnknownKit as error:
        raise RuleError(str(error)) from None
    layout, cell = _open(path, top)
    block = Block(layout, cell, rules, slice_prefix)
    report = Report(Path(path), cell.name)
    for rule in CHECKS:
        rule(block, report)
    if ring:
        _guard_ring(block, report)
    if slices is not None and len(report.slices) != slices:
        report.problems.append(f"{cell.name} holds {_count(len(report.slices), 'slice')} named {slice_prefix}*, where {slices} are expected")
    if not any(well.devices for well in report.wells):
        report.problems.append(f"{cell.name} holds no diffusion, so no device was judged")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the latch-up taps of register file layouts")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--top", help="cell to check, needed when a file holds several top cells")
    parser.add_argument("--slice-prefix", default="rf_slice_", help="name prefix of the slice cells")
    parser.add_argument("--slices", type=int, help="number of slices each layout must hold")
    parser.add_argument("--ring", action="store_true", help="require a closed p+ guard ring around everything else")
    arguments = parser.parse_args(argv)
    code = 0
    for path in arguments.gds:
        try:
            report = check(path, arguments.top, arguments.slice_prefix, slices=arguments.slices, ring=arguments.ring)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            code = 2
            continue
        for line in report.lines():
            print(f"rules: {line}")
        if not report.passed:
            code = max(code, 1)
    return code


if __name__ == "__main__":
    sys.exit(main())
