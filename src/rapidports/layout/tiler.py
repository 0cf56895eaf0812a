"""Arrays of abutting cells"""

import klayout.db as db

from rapidports.layout import abutment
from rapidports.layout.common import LayoutError, boundary_box, kit_rules

# Manufacturing grid in database units
GRID = 5

# Orientation of a member by (odd row, odd column) when both directions are mirrored
MIRRORS = {
    (False, False): db.Trans.R0,
    (True, False): db.Trans.M0,
    (False, True): db.Trans.M90,
    (True, True): db.Trans.R180,
}


def tile(layout, cell, rows, columns, mirror_rows=True, mirror_columns=True, name=None, kit="sky130"):
    """Place rows x columns of cell with odd rows mirrored about x and odd columns about y.

    The array's outline starts at the cell's own outline corner. The array is checked for
    abutment before it is returned. On a violation the array is deleted again, so it can't
    be written by mistake, and the LayoutError lists every violation found.
    """
    for count, what in ((rows, "row"), (columns, "column")):
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise LayoutError(f"{what} count must be a whole number of at least 1, not {count!r}")
    if cell.layout() is not layout:
        raise LayoutError(f"cell {cell.name} belongs to another layout")
    rules = kit_rules(kit)
    outline = boundary_box(cell, kit)
    name = name or f"{cell.name}_{rows}x{columns}"
    if layout.has_cell(name):
        raise LayoutError(f"the layout already holds a cell {name}")
    array = layout.create_cell(name)

    # place the members
    width, height = outline.width(), outline.height()
    for row in range(rows):
        for column in range(columns):
            turn = db.Trans(MIRRORS[(mirror_rows and row % 2 == 1, mirror_columns and column % 2 == 1)])
            placed = turn * outline
            corner = db.Vector(outline.left + column * width - placed.left, outline.bottom + row * height - placed.bottom)
            array.insert(db.CellInstArray(cell.cell_index(), db.Trans(corner) * turn))

    # draw the array outline
    boundary = layout.layer(*rules.LAYERS["boundary"])
    array.shapes(boundary).insert(db.Box(outline.left, outline.bottom, outline.left + columns * width, outline.bottom + rows * height))

    # check the abutment
    dbu = layout.dbu
    return _checked(array, (width * dbu, height * dbu), (outline.left * dbu, outline.bottom * dbu), kit)


def _checked(array, pitch, origin, kit):
    """Return the array if it abuts cleanly, or delete it and raise with every violation."""
    layout = array.layout()
    try:
        found = abutment.check(array, pitch=pitch, origin=origin, kit=kit)
    except LayoutError:
        layout.delete_cell(array.cell_index())
        raise
    if found:
        name = array.name
        layout.delete_cell(array.cell_index())
        lines = "\n".join(f"  {violation}" for violation in found)
        raise LayoutError(f"{name} fails the abutment check with {len(found)} violations:\n{lines}")
    return array


def row(layout, members, name, site, kit="sky130"):
    """Place cells side by side from the left, each (cell, mirrored) with mirrored flipping it about y.

    Every outline must be a whole number of sites wide and all of one height. The row is
    checked for abutment on the site grid before it is returned, as tile() does.
    """
    if not members:
        raise LayoutError(f"{name} has no members")
    if layout.has_cell(name):
        raise LayoutError(f"the layout already holds a cell {name}")
    rules = kit_rules(kit)
    site_units = round(site * 1000)
    outlines = []
    for cell, _ in members:
        if cell.layout() is not layout:
            raise LayoutError(f"cell {cell.name} belongs to another layout")
        outline = boundary_box(cell, kit)
        if outline.width() % site_units:
            raise LayoutError(f"{cell.name} is {outline.width() / 1000:.3f} um wide, not a whole number of {site} um sites")
        outlines.append(outline)
    height = outlines[0].height()
    if any(outline.height() != height for outline in outlines):
        raise LayoutError(f"the members of {name} differ in height")
    strip = layout.create_cell(name)

    # place the members
    x = 0
    for (cell, mirrored), outline in zip(members, outlines):
        turn = db.Trans(db.Trans.M90 if mirrored else db.Trans.R0)
        placed = turn * outline
        corner = db.Vector(x - placed.left, -placed.bottom)
        strip.insert(db.CellInstArray(cell.cell_index(), db.Trans(corner) * turn))
        x += outline.width()

    # draw the outline and check the abutment
    boundary = layout.layer(*rules.LAYERS["boundary"])
    strip.shapes(boundary).insert(db.Box(0, 0, x, height))
    return _checked(strip, (site, height * layout.dbu), (0.0, 0.0), kit)


def stack(layout, members, name, kit="sky130"):
    """Place cells one above the other from the bottom, each (cell, mirrored) with mirrored flipping it about x.

    Every outline must be of one width. The stack is checked for abutment before it is
    returned, as tile() does.
    """
    if not members:
        raise LayoutError(f"{name} has no members")
    if layout.has_cell(name):
        raise LayoutError(f"the layout already holds a cell {name}")
    rules = kit_rules(kit)
    outlines = []
    for cell, _ in members:
        if cell.layout() is not layout:
            raise LayoutError(f"cell {cell.name} belongs to another layout")
        outlines.append(boundary_box(cell, kit))
    width = outlines[0].width()
    if any(outline.width() != width for outline in outlines):
        raise LayoutError(f"the members of {name} differ in width")
    heights = {outline.height() for outline in outlines}
    column = layout.create_cell(name)

    # place the members
    y = 0
    for (cell, mirrored), outline in zip(members, outlines):
        turn = db.Trans(db.Trans.M0 if mirrored else db.Trans.R0)
        placed = turn * outline
        corner = db.Vector(-placed.left, y - placed.bottom)
        column.insert(db.CellInstArray(cell.cell_index(), db.Trans(corner) * turn))
        y += outline.height()

    # draw the outline and check the abutment
    # Members of one height sit on a pitch grid, while mixed heights are judged on the manufacturing grid.
    boundary = layout.layer(*rules.LAYERS["boundary"])
    column.shapes(boundary).insert(db.Box(0, 0, width, y))
    pitch = heights.pop() if len(heights) == 1 else GRID
    return _checked(column, (width * layout.dbu, pitch * layout.dbu), (0.0, 0.0), kit)


def stacked_y(index, height, y):
    """A y inside member number index of a stack of equal members, odd ones mirrored, in the stack's coordinates."""
    return round(index * height + y, 4) if index % 2 == 0 else round((index + 1) * height - y, 4)
