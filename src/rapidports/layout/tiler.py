"""Arrays of abutting cells"""

import klayout.db as db

from rapidports.layout import abutment
from rapidports.layout.common import LayoutError, boundary_box, kit_rules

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
    found = abutment.check(array, pitch=(width * dbu, height * dbu), origin=(outline.left * dbu, outline.bottom * dbu), kit=kit)
    if found:
        layout.delete_cell(array.cell_index())
        lines = "\n".join(f"  {violation}" for violation in found)
        raise LayoutError(f"{name} fails the abutment check with {len(found)} violations:\n{lines}")
    return array
