"""Abutment checker"""

import subprocess
import sys

import klayout.db as db
import pytest

from rapidports.layout import abutment, common
from rapidports.tech import sky130

WIDTH, HEIGHT = 1000, 800
ROWS = COLUMNS = 4
ORIENTATIONS = {
    (False, False): db.Trans.R0,
    (True, False): db.Trans.M0,
    (False, True): db.Trans.M90,
    (True, True): db.Trans.R180,
}


def probe(layout, name="probe", grow=(0, 0), moves=None, layers=None, names=None, outline=True):
    """A test cell with a port on every edge and a labelled rail, drawn in database units.

    Port A stands on the left edge, B on the right, C on the bottom and D on the top, each
    as a text over a metal pad. The rail R runs across the cell with its label in the middle.
    """
    moves = moves or {}
    layers = layers or {}
    names = names or {}
    width, height = WIDTH + grow[0], HEIGHT + grow[1]
    cell = layout.create_cell(name)

    def shape(layer, box):
        cell.shapes(layout.layer(*sky130.LAYERS[layer])).insert(box)

    def label(port, layer, x, y):
        dx, dy = moves.get(port, (0, 0))
        layer = layers.get(port, layer)
        cell.shapes(layout.layer(*sky130.LABELS[layer])).insert(db.Text(names.get(port, port), x + dx, y + dy))

    # draw the edge pads
    shape("met1", db.Box(0, 150, 100, 250))
    label("A", "met1", 0, 200)
    shape("met1", db.Box(width - 100, 450, width, 550))
    label("B", "met1", width, 500)
    shape("met2", db.Box(250, 0, 350, 100))
    label("C", "met2", 300, 0)
    shape("met2", db.Box(650, height - 100, 750, height))
    label("D", "met2", 700, height)

    # draw a rail across the cell
    shape("met1", db.Box(0, 650, width, 750))
    label("R", "met1", width // 2, 700)

    if outline:
        shape("boundary", db.Box(0, 0, width, height))
    return cell


def array(layout, cells=None, shifts=None, name="array"):
    """Place ROWS x COLUMNS mirrored members, with any cell or shift (dbu) given by (row, column)."""
    cells = cells or {}
    shifts = shifts or {}
    default = probe(layout)
    top = layout.create_cell(name)
    for row in range(ROWS):
        for column in range(COLUMNS):
            cell = cells.get((row, column), default)
            turn = db.Trans(ORIENTATIONS[(row % 2 == 1, column % 2 == 1)])
            box = turn * cell.bbox()
            dx, dy = shifts.get((row, column), (0, 0))
            corner = db.Vector(column * WIDTH - box.left + dx, row * HEIGHT - box.bottom + dy)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(corner) * turn))
    return top


def kinds(found):
    return sorted(violation.kind for violation in found)


def report(case, found):
    print(f"{case}: {len(found)} violations")
    for violation in found:
        print(f"  {violation}")


# clean arrays

def test_clean_probe_array():
    layout = common.new_layout()
    found = abutment.check(array(layout))
    report("probe 4x4", found)
    assert found == []


def test_probe_ports_are_on_the_edge():
    layout = common.new_layout()
    ports = abutment.edge_ports(probe(layout))
    print("probe ports:", [(port.name, port.layer, str(port.point)) for port in ports])
    found = {(port.name, port.layer, port.point.x, port.point.y) for port in ports}
    assert found == {
        ("A", "met1", 0, 200), ("B", "met1", WIDTH, 500), ("C", "met2", 300, 0),
        ("D", "met2", 700, HEIGHT), ("R", "met1", 0, 700), ("R", "met1", WIDTH, 700),
    }


def test_clean_array_of_two_cells():
    layout = common.new_layout()
    twin = probe(layout, name="twin")
    found = abutment.check(array(layout, cells={(1, 2): twin, (2, 1): twin}))
    report("probe and twin 4x4", found)
    assert found == []


def test_clean_bitcell_array():
    from rapidports.regfile.bitcell import bitcell

    layout = common.new_layout()
    cell = bitcell(layout=layout)
    box = common.boundary_box(cell)
    top = layout.create_cell("bitcells")
    for row in range(ROWS):
        for column in range(COLUMNS):
            turn = db.Trans(ORIENTATIONS[(row % 2 == 1, column % 2 == 1)])
            placed = turn * box
            corner = db.Vector(column * box.width() - placed.left, row * box.height() - placed.bottom)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(corner) * turn))
    ports = abutment.edge_ports(cell)
    found = abutment.check(top)
    report(f"rf_bitcell 4x4 with {len(ports)} edge ports", found)
    assert len(ports) == 20
    assert found == []


# placement faults

@pytest.mark.parametrize("shift", [(1, 0), (-1, 0), (0, 1), (0, -1)])
def test_member_off_grid(shift):
    layout = common.new_layout()
    found = abutment.check(array(layout, shifts={(1, 1): shift}))
    report(f"member (1, 1) shifted by {shift} dbu", found)
    off = [violation for violation in found if violation.kind == "off grid"]
    assert len(off) == 1
    assert off[0].instances == ("probe #5 (row 1, column 1)",)
    assert f"by ({shift[0] / 1000:.3f}, {shift[1] / 1000:.3f}) um" in off[0].text
    assert (off[0].x, off[0].y) == pytest.approx(((WIDTH + shift[0]) / 1000, (HEIGHT + shift[1]) / 1000))
    assert {"overlap", "gap", "port"} <= set(kinds(found))


@pytest.mark.parametrize("grow, neighbour", [((1, 0), "(row 2, column 3)"), ((0, 1), "(row 3, column 2)")])
def test_overlap_of_one_unit(grow, neighbour):
    layout = common.new_layout()
    wide = probe(layout, name="wide", grow=grow)
    found = abutment.check(array(layout, cells={(2, 2): wide}))
    report(f"member (2, 2) grown by {grow} dbu", found)
    assert kinds(found) == ["overlap"]
    assert found[0].instances == ("wide #10 (row 2, column 2)", f"probe #{11 if grow[0] else 14} {neighbour}")
    size = "0.001 x 0.800" if grow[0] else "1.000 x 0.001"
    assert f"overlap by {size} um" in found[0].text


@pytest.mark.parametrize("grow, neighbour", [((-1, 0), "(row 2, column 3)"), ((0, -1), "(row 3, column 2)")])
def test_gap_of_one_unit(grow, neighbour):
    layout = common.new_layout()
    narrow = probe(layout, name="narrow", grow=grow)
    found = abutment.check(array(layout, cells={(2, 2): narrow}))
    report(f"member (2, 2) shrunk by {grow} dbu", found)
    assert kinds(found) == ["gap"]
    assert found[0].instances == ("narrow #10 (row 2, column 2)", f"probe #{11 if grow[0] else 14} {neighbour}")
    assert "gap of 0.001 um" in found[0].text


def test_exact_pitch_given_matches_default():
    layout = common.new_layout()
    top = array(layout)
    found = abutment.check(top, pitch=(1.0, 0.8), origin=(0.0, 0.0))
    report("probe 4x4 with pitch and origin", found)
    assert found == []
    shifted = abutment.check(top, origin=(0.005, 0.0))
    report("probe 4x4 against a shifted origin", shifted)
    assert kinds(shifted) == ["off grid"] * 16


# port faults

@pytest.mark.parametrize("port, move, expected", [
    ("B", (0, 1), 2), ("B", (0, -1), 2),
    ("C", (1, 0), 2), ("C", (-1, 0), 2),
    ("R", (0, 1), 4), ("R", (0, -1), 4),
])
def test_port_moved_along_the_edge(port, move, expected):
    layout = common.new_layout()
    moved = probe(layout, name="moved", moves={port: move})
    found = abutment.check(array(layout, cells={(2, 2): moved}))
    report(f"port {port} moved by {move} dbu", found)
    assert kinds(found) == ["port"] * expected
    assert all("moved #10 (row 2, column 2)" in violation.instances for violation in found)
    assert all(f"port {port} (met" in violation.text for violation in found)


def test_port_on_the_wrong_layer():
    layout = common.new_layout()
    wrong = probe(layout, name="wrong", layers={"B": "met2"})
    found = abutment.check(array(layout, cells={(2, 2): wrong}))
    report("port B on met2", found)
    assert kinds(found) == ["port", "port"]
    texts = sorted(violation.text for violation in found)
    assert "port B (met1) of probe #11 (row 2, column 3) at (3.000, 2.100) um has no partner in wrong #10 (row 2, column 2)" in texts
    assert "port B (met2) of wrong #10 (row 2, column 2) at (3.000, 2.100) um has no partner in probe #11 (row 2, column 3)" in texts


def test_port_of_another_net():
    layout = common.new_layout()
    renamed = probe(layout, name="renamed", names={"B": "X"})
    found = abutment.check(array(layout, cells={(2, 2): renamed}))
    report("port B renamed X", found)
    assert kinds(found) == ["net"]
    assert "meets B" in found[0].text or "meets X" in found[0].text


# files and command line

def test_file_and_command_line(tmp_path):
    layout = common.new_layout()
    array(layout, name="clean")
    array(layout, shifts={(1, 1): (1, 0)}, name="faulty")
    path = tmp_path / "arrays.gds"
    layout.write(str(path))

    assert abutment.check(path, "clean") == []
    assert "off grid" in kinds(abutment.check(path, "faulty"))
    for top, code in (("clean", 0), ("faulty", 1), ("missing", 2)):
        run = subprocess.run([sys.executable, "-m", "rapidports.layout.abutment", str(path), top],
                             capture_output=True, text=True)
        print(f"command line on {top}: exit {run.returncode}")
        print(run.stdout + run.stderr)
        assert run.returncode == code
    assert "is off the grid" in subprocess.run(
        [sys.executable, "-m", "rapidports.layout.abutment", str(path), "faulty"], capture_output=True, text=True).stdout


# inputs that can't be checked

def test_missing_outline():
    layout = common.new_layout()
    bare = probe(layout, name="bare", outline=False)
    print("member without outline")
    with pytest.raises(common.LayoutError, match="cell bare has no outline"):
        abutment.check(array(layout, cells={(0, 1): bare}))


def test_outline_of_two_boxes():
    layout = common.new_layout()
    notched = probe(layout, name="notched")
    notched.shapes(layout.layer(*sky130.LAYERS["boundary"])).insert(db.Box(WIDTH, 0, WIDTH + 100, 100))
    print("member with a notched outline")
    with pytest.raises(common.LayoutError, match="not one box"):
        abutment.check(array(layout, cells={(0, 1): notched}))


def test_unreadable_files(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a stream")
    cases = [(tmp_path / "absent.gds", "no layout at"), (garbled, "can't be read")]
    for path, message in cases:
        print(f"reading {path.name}")
        with pytest.raises(common.LayoutError, match=message):
            abutment.check(path, "array")
        run = subprocess.run([sys.executable, "-m", "rapidports.layout.abutment", str(path), "array"],
                             capture_output=True, text=True)
        assert run.returncode == 2
        assert message in run.stderr


def test_missing_top_cell(tmp_path):
    layout = common.new_layout()
    array(layout)
    path = tmp_path / "array.gds"
    layout.write(str(path))
    print("reading a missing top cell")
    with pytest.raises(common.LayoutError, match="holds no cell nothing"):
        abutment.check(path, "nothing")


def test_empty_array():
    layout = common.new_layout()
    empty = layout.create_cell("empty")
    print("empty array")
    with pytest.raises(common.LayoutError, match="holds no instances"):
        abutment.check(empty)


def test_unknown_kit():
    layout = common.new_layout()
    print("unknown kit")
    with pytest.raises(common.LayoutError, match="unknown kit 'nokit'"):
        abutment.check(array(layout), kit="nokit")


@pytest.mark.xfail(strict=True, reason="listed miss: unlabelled metal that reaches a shared edge is not an edge port, "
                   "so a short between the inner nets of two neighbours goes unreported")
def test_unlabelled_metal_across_an_edge_is_reported():
    layout = common.new_layout()
    cell = probe(layout, name="stub")

    # draw an inner wire with no label that runs onto the right edge
    cell.shapes(layout.layer(*sky130.LAYERS["met1"])).insert(db.Box(WIDTH - 300, 300, WIDTH, 400))
    top = array(layout, cells={(row, column): cell for row in range(ROWS) for column in range(COLUMNS)})
    print("checking an array whose neighbours short inner wires across their edges")
    assert abutment.check(top) != []


# rails that run along a shared edge

def _railed(layout, name, label_x, rail_end=WIDTH, edge="top"):
    """A cell with a rail along its top or bottom edge, labelled at label_x, reaching x = rail_end."""
    cell = layout.create_cell(name)
    y1, y2 = (HEIGHT - 100, HEIGHT) if edge == "top" else (0, 100)
    cell.shapes(layout.layer(*sky130.LAYERS["met1"])).insert(db.Box(0, y1, rail_end, y2))
    cell.shapes(layout.layer(*sky130.LABELS["met1"])).insert(db.Text("VSS", label_x, (y1 + y2) // 2))
    cell.shapes(layout.layer(*sky130.LAYERS["boundary"])).insert(db.Box(0, 0, WIDTH, HEIGHT))
    return cell


def _stacked(layout, lower, upper):
    top = layout.create_cell("stack")
    top.insert(db.CellInstArray(lower.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(upper.cell_index(), db.Trans(0, HEIGHT)))
    return top


@pytest.mark.parametrize("lower_x, upper_x", [(200, 800), (800, 200)])
def test_rails_along_a_shared_edge_meet_wherever_labelled(lower_x, upper_x):
    # The two cells label their common rail at different places, in both orders.
    layout = common.new_layout()
    lower = _railed(layout, "lower", lower_x, edge="top")
    upper = _railed(layout, "upper", upper_x, edge="bottom")
    found = abutment.check(_stacked(layout, lower, upper), pitch=(WIDTH / 1000, HEIGHT / 1000))
    report("rails along the edge", found)
    assert found == []


def test_rail_that_stops_short_along_the_edge_is_reported():
    layout = common.new_layout()
    lower = _railed(layout, "lower", 200, edge="top")
    upper = _railed(layout, "upper", 200, rail_end=WIDTH - 5, edge="bottom")
    found = abutment.check(_stacked(layout, lower, upper), pitch=(WIDTH / 1000, HEIGHT / 1000))
    report("short rail", found)
    assert kinds(found) == ["port", "port"]


def test_wire_across_an_edge_keeps_its_label_place():
    # A wire that crosses the edge reaches farther inwards than it runs along the edge,
    # so its port stays where its label projects.
    layout = common.new_layout()
    cell = probe(layout)
    ports = {(port.name, port.point.x, port.point.y) for port in abutment.edge_ports(cell)}
    assert ("C", 300, 0) in ports and ("D", 700, HEIGHT) in ports
    assert ("R", 0, 700) in ports and ("R", WIDTH, 700) in ports
