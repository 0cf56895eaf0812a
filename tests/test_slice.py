"""Rows, port cells and slices"""

import klayout.db as db
import pytest

from rapidports.layout import abutment, tiler
from rapidports.layout.common import LayoutError, boundary_box, new_layout
from rapidports.regfile import array, bitcell, ports
from rapidports.tech import sky130

SITE, HEIGHT = bitcell.site_size()
SITE_UNITS, HEIGHT_UNITS = round(SITE * 1000), round(HEIGHT * 1000)
LABEL_LAYERS = {purpose[0]: layer for layer, purpose in sky130.LABELS.items()}


def plain(layout, name, box, texts=()):
    """A test cell with an outline box and met1 texts at (name, x, y), in database units."""
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*sky130.LAYERS["boundary"])).insert(box)
    for text, x, y in texts:
        cell.shapes(layout.layer(*sky130.LABELS["met1"])).insert(db.Text(text, x, y))
    return cell


def edge(cell, x):
    """Edge ports of a cell on its vertical edge at x, as {(name, layer, y)}."""
    return {(port.name, port.layer, port.point.y) for port in abutment.edge_ports(cell) if port.point.x == x}


def named(ports_found, names):
    return {port for port in ports_found if port[0] in names}


def top_labels(cell):
    """Texts drawn in the cell itself, as {name: [(layer, x, y)]}."""
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 5:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((LABEL_LAYERS[info.layer], shape.text.x, shape.text.y))
    return found


def placed(cell):
    """Instances of a cell from left to right, as (name, mirrored, outline)."""
    members = []
    for instance in cell.each_inst():
        outline = instance.trans * boundary_box(instance.cell)
        members.append((instance.cell.name, instance.trans.is_mirror(), outline))
    return sorted(members, key=lambda member: (member[2].left, member[2].bottom))


@pytest.fixture
def leaves():
    layout = new_layout()
    return layout, {
        "bitcell": bitcell.bitcell(layout=layout),
        "tap": bitcell.tap(layout=layout),
        "write": ports.write_port(layout=layout),
        "A": ports.read_port("A", layout=layout),
        "B": ports.read_port("B", layout=layout),
    }


# rows

def test_row_of_bitcells_and_a_tap(leaves):
    layout, cells = leaves
    cell, tap = cells["bitcell"], cells["tap"]
    members = [(cell, False), (cell, True), (tap, False), (cell, False), (cell, True)]
    strip = tiler.row(layout, members, "strip", SITE)
    widths = [boundary_box(member).width() for member, _ in members]
    print(f"row of {len(members)} members, {sum(widths) / 1000:.3f} um wide")
    assert boundary_box(strip) == db.Box(0, 0, sum(widths), HEIGHT_UNITS)
    assert [box.left for _, _, box in placed(strip)] == [sum(widths[:index]) for index in range(len(widths))]
    assert [mirrored for _, mirrored, _ in placed(strip)] == [False, True, False, False, True]
    assert abutment.check(strip, pitch=(SITE, HEIGHT), origin=(0.0, 0.0)) == []


def test_mirrored_member_lands_on_its_slot():
    layout = new_layout()
    narrow = plain(layout, "narrow", db.Box(0, 0, 680, 800))

    # draw the outline away from the origin, with an inner text 100 dbu from its left edge
    offset = plain(layout, "offset", db.Box(340, 100, 1360, 900), [("P", 440, 500)])
    strip = tiler.row(layout, [(narrow, False), (offset, True), (narrow, True)], "strip", SITE)
    members = placed(strip)
    print("placed:", [(name, mirrored, str(box)) for name, mirrored, box in members])
    assert [box for _, _, box in members] == [db.Box(0, 0, 680, 800), db.Box(680, 0, 1700, 800), db.Box(1700, 0, 2380, 800)]
    assert [mirrored for _, mirrored, _ in members] == [False, True, True]

    # check the mirrored text now stands 100 dbu from the placed outline's right edge
    instance = next(instance for instance in strip.each_inst() if instance.cell.name == "offset")
    assert instance.trans * db.Point(440, 500) == db.Point(1600, 400)


@pytest.mark.parametrize("width", [1000, 345, 339])
def test_member_off_the_site_grid(width):
    layout = new_layout()
    odd = plain(layout, "odd", db.Box(0, 0, width, 800))
    print(f"member {width / 1000:.3f} um wide on {SITE} um sites")
    with pytest.raises(LayoutError, match="odd is .* wide, not a whole number of 0.34 um sites"):
        tiler.row(layout, [(plain(layout, "even", db.Box(0, 0, 680, 800)), False), (odd, False)], "strip", SITE)
    assert not layout.has_cell("strip")


def test_members_of_unequal_height():
    layout = new_layout()
    low = plain(layout, "low", db.Box(0, 0, 680, 800))
    high = plain(layout, "high", db.Box(0, 0, 680, 805))
    print("members 0.800 and 0.805 um tall")
    with pytest.raises(LayoutError, match="members of strip differ in height"):
        tiler.row(layout, [(low, False), (high, False)], "strip", SITE)
    assert not layout.has_cell("strip")


def test_port_without_a_partner(leaves):
    layout, cells = leaves
    tap = cells["tap"]

    # copy the tap's right edge ports onto the left edge of a test cell, with one more of its own
    texts = [(name, 0, y) for name, _, y in edge(tap, boundary_box(tap).right)] + [("STRAY", 0, 1300)]
    stray = plain(layout, "stray", db.Box(0, 0, 680, HEIGHT_UNITS), texts)
    with pytest.raises(LayoutError, match="fails the abutment check with 1 violations") as failure:
        tiler.row(layout, [(tap, False), (stray, False)], "strip", SITE)
    message = str(failure.value)
    print(message)
    assert "port STRAY (met1) of stray #1 (row 0, column 2) at (0.680, 1.300) um has no partner in rf_tap #0" in message
    assert not layout.has_cell("strip")

    # check the same cell without its stray text abuts cleanly
    matched = plain(layout, "matched", db.Box(0, 0, 680, HEIGHT_UNITS), texts[:-1])
    tiler.row(layout, [(tap, False), (matched, False)], "strip", SITE)


def test_row_argument_checks():
    layout = new_layout()
    cell = plain(layout, "plain", db.Box(0, 0, 680, 800))
    other = plain(new_layout(), "foreign", db.Box(0, 0, 680, 800))
    tiler.row(layout, [(cell, False)], "taken", SITE)
    cases = [
        ([], "strip", "sky130", "strip has no members"),
        ([(cell, False)], "taken", "sky130", "already holds a cell taken"),
        ([(cell, False), (other, False)], "strip", "sky130", "foreign belongs to another layout"),
        ([(cell, False)], "strip", "nokit", "unknown kit 'nokit'"),
    ]
    for members, name, kit, message in cases:
        print(f"row {name} of {len(members)} members with kit {kit}")
        with pytest.raises(LayoutError, match=message):
            tiler.row(layout, members, name, SITE, kit)
    assert not layout.has_cell("strip")


def test_failed_check_leaves_no_row():
    layout = new_layout()
    notched = plain(layout, "notched", db.Box(0, 0, 680, 800))
    notched.shapes(layout.layer(*sky130.LAYERS["boundary"])).insert(db.Box(0, 0, 1020, 100))
    print("row of a member whose outline is an L")
    with pytest.raises(LayoutError, match="not one box"):
        tiler.row(layout, [(notched, False)], "strip", SITE)
    assert not layout.has_cell("strip")


# port cells

@pytest.mark.parametrize("name", ["write", "A", "B"])
def test_port_cells_fit_the_bitcell_rows(leaves, name):
    layout, cells = leaves
    box = boundary_box(cells[name])
    print(f"{cells[name].name}: {box.width() / SITE_UNITS:g} sites x {box.height() / 1000:.3f} um")
    assert box.left == 0 and box.bottom == 0
    assert box.width() % SITE_UNITS == 0
    assert box.height() == HEIGHT_UNITS == boundary_box(cells["bitcell"]).height()


def test_write_port_meets_the_bitcell(leaves):
    layout, cells = leaves
    write, cell = cells["write"], cells["bitcell"]
    right = edge(write, boundary_box(write).right)
    print("write port right edge:", sorted(right))
    for x in (0, boundary_box(cell).right):
        assert named(right, {"WBL", "WBLB"}) == named(edge(cell, x), {"WBL", "WBLB"})
        assert right == edge(cell, x)

    # check the bitlines sit on the bitcell's own tracks
    labels = top_labels(cell)
    assert {name: y for name, _, y in named(right, {"WBL", "WBLB"})} == {name: labels[name][0][2] for name in ("WBL", "WBLB")}


def test_read_port_a_meets_the_bitcell(leaves):
    layout, cells = leaves
    port, cell = cells["A"], cells["bitcell"]
    left = edge(port, 0)
    print("read port A left edge:", sorted(left))
    bitlines = {"RBLA", "RBLB", "WBL", "WBLB"}
    assert {name for name, _, _ in named(left, bitlines)} == bitlines
    for x in (0, boundary_box(cell).right):
        assert named(left, bitlines) == named(edge(cell, x), bitlines)
        assert left == edge(cell, x)
    labels = top_labels(cell)
    assert {name: y for name, _, y in named(left, bitlines)} == {name: labels[name][0][2] for name in bitlines}


def test_read_ports_meet_each_other(leaves):
    layout, cells = leaves
    a_right = edge(cells["A"], boundary_box(cells["A"]).right)
    b_left = edge(cells["B"], 0)
    print("port A right edge:", sorted(a_right))
    print("port B left edge:", sorted(b_left))
    assert a_right == b_left
    assert {name for name, _, _ in a_right} == {"QA", "RBLB", "VDD", "VSS"}


def test_port_cells_with_an_unknown_kit_write_nothing():
    layout = new_layout()
    calls = [
        lambda: ports.write_port("nokit", layout),
        lambda: ports.read_port("A", "nokit", layout),
        lambda: array.slice_cell(8, layout, "nokit"),
        lambda: array.array_cell(8, 8, layout, "nokit"),
    ]
    print("port cells, slice and array with kit nokit")
    for call in calls:
        with pytest.raises(LayoutError, match="unknown kit 'nokit'"):
            call()
    assert layout.cells() == 0


def test_unknown_read_port():
    layout = new_layout()
    print("read port C")
    with pytest.raises(LayoutError):
        ports.read_port("C", layout=layout)
    assert layout.cells() == 0


# slices and arrays

@pytest.mark.parametrize("words", [4, 8, 12])
def test_slice_holds_its_words(words):
    top = array.slice_cell(words)
    members = placed(top)
    names = [name for name, _, _ in members]
    print(f"{top.name}: {' '.join(names)}")
    assert top.name == f"rf_slice_{words}"

    # check a tap column stands between every group of four words
    group = ["rf_bitcell"] * array.TAP_EVERY
    expected = ["rf_write_port"] + group + (["rf_tap"] + group) * (words // array.TAP_EVERY - 1)
    assert names == expected + ["rf_read_port_a", "rf_read_port_b"]
    assert names.count("rf_bitcell") == words
    assert names.count("rf_tap") == words // array.TAP_EVERY - 1
    cells = [mirrored for name, mirrored, _ in members if name == "rf_bitcell"]
    assert cells == [word % 2 == 1 for word in range(words)]
    assert boundary_box(top) == db.Box(0, 0, members[-1][2].right, HEIGHT_UNITS)


def test_slice_labels_every_port():
    top = array.slice_cell(8)
    labels = top_labels(top)
    print(f"{top.name} labels {len(labels)} ports")
    assert set(labels) == set(array.slice_ports(8))
    assert all(len(points) == 1 for points in labels.values())

    # check data and rails are on metal 1 and every control and wordline on metal 2
    for name, [(layer, _, _)] in labels.items():
        assert layer == ("met1" if name in {"MD", "Y", "QA", "QB", "VDD", "VSS"} else "met2"), name

    # check word k's wordlines lie over the k-th bitcell from the left
    cells = [box for name, _, box in placed(top) if name == "rf_bitcell"]
    for word, box in enumerate(cells):
        for line in array.WORDLINES:
            _, x, _ = labels[f"{line}[{word}]"][0]
            assert box.left < x < box.right, f"{line}[{word}]"


def test_array_labels_every_port():
    top = array.array_cell(8, 8)
    members = placed(top)
    labels = top_labels(top)
    print(f"{top.name}: {len(members)} slices, {len(labels)} port names")
    assert [name for name, _, _ in members] == ["rf_slice_8"] * 8
    assert [mirrored for _, mirrored, _ in members] == [bit % 2 == 1 for bit in range(8)]
    width = boundary_box(top.layout().cell("rf_slice_8")).width()
    assert boundary_box(top) == db.Box(0, 0, width, 8 * HEIGHT_UNITS)
    assert set(labels) == set(array.array_ports(8, 8))

    # check each bit's data labels lie within its own slice
    for bit in range(8):
        box = members[bit][2]
        for net in ("MD", "Y", "QA", "QB"):
            [(_, _, y)] = labels[f"{net}[{bit}]"]
            assert box.bottom < y < box.top, f"{net}[{bit}]"
    assert len(labels["VDD"]) == len(labels["VSS"]) == 8


@pytest.mark.parametrize("words", [6, 0, -4, 8.0])
def test_slice_of_partial_groups(words):
    layout = new_layout()
    print(f"slice of {words!r} words")
    with pytest.raises(LayoutError, match="whole number of 4-word groups"):
        array.slice_cell(words, layout)
    assert layout.cells() == 0


def test_second_slice_in_one_layout():
    layout = new_layout()
    array.slice_cell(8, layout)
    second = array.slice_cell(4, layout)
    print(f"{second.name} beside rf_slice_8: {sorted({name for name, _, _ in placed(second)})}")
    assert set(top_labels(second)) == set(array.slice_ports(4))
