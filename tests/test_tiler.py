"""Array tiler"""

import klayout.db as db
import pytest

from rapidports.layout import abutment, common
from rapidports.layout import tiler
from rapidports.regfile.bitcell import bitcell
from rapidports.tech import sky130

WIDTH, HEIGHT = 1000, 800


def cell_with_ports(layout, name, ports):
    """A test cell with met1 texts at the given (name, x, y) points, in database units."""
    cell = layout.create_cell(name)
    for port, x, y in ports:
        cell.shapes(layout.layer(*sky130.LABELS["met1"])).insert(db.Text(port, x, y))
    cell.shapes(layout.layer(*sky130.LAYERS["boundary"])).insert(db.Box(0, 0, WIDTH, HEIGHT))
    return cell


# Port A sits lower on the left edge than on the right, and B further left on the bottom than on the top
LOPSIDED = [("A", 0, 200), ("A", WIDTH, 500), ("B", 300, 0), ("B", 700, HEIGHT)]


def test_bitcell_array_is_clean(tmp_path):
    layout = common.new_layout()
    cell = bitcell(layout=layout)
    box = common.boundary_box(cell)
    array = tiler.tile(layout, cell, 4, 4)
    print(f"tiled {array.name} from {cell.name} ({box.width() / 1000:.3f} x {box.height() / 1000:.3f} um)")
    assert array.name == "rf_bitcell_4x4"
    assert sum(1 for _ in array.each_inst()) == 16
    assert common.boundary_box(array) == db.Box(0, 0, 4 * box.width(), 4 * box.height())

    # check again from the written file
    path = tmp_path / "rf_bitcell_4x4.gds"
    layout.write(str(path))
    found = abutment.check(path, array.name)
    print(f"{path.name}: {len(found)} violations")
    assert found == []


def test_orientations_follow_row_and_column():
    layout = common.new_layout()
    array = tiler.tile(layout, cell_with_ports(layout, "plain", []), 2, 2)
    placed = {}
    for instance in array.each_inst():
        box = instance.trans * db.Box(0, 0, WIDTH, HEIGHT)
        placed[(box.bottom // HEIGHT, box.left // WIDTH)] = instance.trans.rot
    print("orientations:", placed)
    assert placed == {(0, 0): db.Trans.R0.rot, (0, 1): db.Trans.M90.rot, (1, 0): db.Trans.M0.rot, (1, 1): db.Trans.R180.rot}


@pytest.mark.parametrize("mirror_rows, mirror_columns", [(True, True), (True, False), (False, True), (False, False)])
def test_symmetric_cell_tiles_every_way(mirror_rows, mirror_columns):
    layout = common.new_layout()
    ports = [("A", 0, 400), ("A", WIDTH, 400), ("B", 500, 0), ("B", 500, HEIGHT)]
    array = tiler.tile(layout, cell_with_ports(layout, "even", ports), 3, 3, mirror_rows, mirror_columns)
    print(f"even cell tiled with mirror_rows={mirror_rows} and mirror_columns={mirror_columns}")
    assert abutment.check(array) == []


def test_lopsided_cell_meets_its_mirror():
    layout = common.new_layout()
    array = tiler.tile(layout, cell_with_ports(layout, "lopsided", LOPSIDED), 4, 4)
    print(f"lopsided cell tiled mirrored as {array.name}")
    assert abutment.check(array) == []


@pytest.mark.parametrize("mirror_rows, mirror_columns, port", [(True, False, "A"), (False, True, "B")])
def test_lopsided_cell_fails_unmirrored(mirror_rows, mirror_columns, port):
    layout = common.new_layout()
    cell = cell_with_ports(layout, "lopsided", LOPSIDED)
    with pytest.raises(common.LayoutError, match="fails the abutment check") as failure:
        tiler.tile(layout, cell, 4, 4, mirror_rows, mirror_columns)
    message = str(failure.value)
    print(message)
    assert "24 violations" in message
    assert f"port {port} (met1) of lopsided #0 (row 0, column 0)" in message
    assert not layout.has_cell("lopsided_4x4")


def test_bitcell_rails_short_unmirrored():
    layout = common.new_layout()
    cell = bitcell(layout=layout)
    with pytest.raises(common.LayoutError, match="meets VSS") as failure:
        tiler.tile(layout, cell, 2, 2, mirror_rows=False)
    print(failure.value)
    assert "port VDD (met1) of rf_bitcell #0 (row 0, column 0) meets VSS of rf_bitcell #2 (row 1, column 0)" in str(failure.value)


@pytest.mark.parametrize("rows, columns", [(0, 4), (4, 0), (2.0, 2), (True, 2)])
def test_bad_counts(rows, columns):
    layout = common.new_layout()
    cell = cell_with_ports(layout, "plain", [])
    print(f"tiling {rows!r} x {columns!r}")
    with pytest.raises(common.LayoutError, match="whole number"):
        tiler.tile(layout, cell, rows, columns)


def test_cell_without_outline():
    layout = common.new_layout()
    cell = layout.create_cell("bare")
    print("tiling a cell without outline")
    with pytest.raises(common.LayoutError, match="has no outline"):
        tiler.tile(layout, cell, 2, 2)


def test_name_taken():
    layout = common.new_layout()
    cell = cell_with_ports(layout, "plain", [])
    tiler.tile(layout, cell, 2, 2, name="rows")
    print("tiling twice under one name")
    with pytest.raises(common.LayoutError, match="already holds a cell rows"):
        tiler.tile(layout, cell, 2, 2, name="rows")
