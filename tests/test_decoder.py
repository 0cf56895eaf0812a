"""Wordline decoder and the vertical stack"""

import klayout.db as db
import pytest
from test_slice import plain, top_labels

from rapidports.layout import tiler
from rapidports.layout.common import LayoutError, Sketch, boundary_box, new_layout
from rapidports.layout.logic import Row, frame
from rapidports.regfile import array, bitcell, decoder
from rapidports.tech import sky130

HEIGHT = bitcell.site_size()[1]
HEIGHT_UNITS = round(HEIGHT * 1000)


@pytest.fixture(scope="module")
def built():
    layout = new_layout()
    cells = {"array": array.array_cell(8, 8, layout), "decoder": decoder.decoder_cell(8, layout)}
    return layout, cells


def test_decoder_spans_the_write_port_and_the_words(built):
    _, cells = built
    slice_box = boundary_box(cells["array"].layout().cell("rf_slice_8"))
    box = boundary_box(cells["decoder"])
    read_ports = sum(boundary_box(cells["array"].layout().cell(name)).width() for name in ("rf_read_port_a", "rf_read_port_b"))
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() == slice_box.width() - read_ports
    assert box.height() == len(decoder.STRIPS) * HEIGHT_UNITS


def test_wordlines_leave_under_the_array_wordlines(built):
    # The decoder sits directly below the array, so each wordline must leave its top
    # edge in metal 2 at the x where the array labels the same wordline.
    _, cells = built
    wanted = {name: {(layer, x) for layer, x, _ in places} for name, places in top_labels(cells["array"]).items()
              if name.startswith(tuple(array.WORDLINES))}
    found = top_labels(cells["decoder"])
    height = boundary_box(cells["decoder"]).height()
    assert len(wanted) == 24
    for name, places in wanted.items():
        assert {(layer, x) for layer, x, _ in found[name]} == places, name

    # every wordline's metal 2 reaches the top edge
    metal2 = db.Region(cells["decoder"].begin_shapes_rec(cells["decoder"].layout().layer(*sky130.LAYERS["met2"]))).merged()
    for name, places in wanted.items():
        (_, x), = places
        probe = db.Box(x - 5, height - 5, x + 5, height)
        assert not (metal2 & db.Region(probe)).is_empty(), name


def test_ports_are_labelled(built):
    _, cells = built
    found = top_labels(cells["decoder"])
    for port in decoder.decoder_ports(8):
        assert port in found, port

    # address inputs on the bottom edge in metal 2, clock and enables on the right edge
    for bit in range(3):
        for port in ("ADA", "ADB"):
            (layer, _, y), = found[f"{port}[{bit}]"]
            assert layer == "met2" and y < 500
    width = boundary_box(cells["decoder"]).width()
    assert len(found["CLK2B"]) == 3 and len(found["REN"]) == 2 and len(found["WEN"]) == 1
    assert all(layer == "met1" and x > width - 500 for layer, x, _ in found["CLK2B"] + found["REN"] + found["WEN"])


def test_rails_are_labelled_on_every_piece(built):
    _, cells = built
    found = top_labels(cells["decoder"])
    ys = sorted(y for _, _, y in found["VSS"] + found["VDD"])
    assert len(ys) == len(decoder.STRIPS) + 1
    assert [name for _, name in sorted((y, name) for name in ("VSS", "VDD") for _, _, y in found[name])] == \
        ["VSS", "VDD", "VSS", "VDD", "VSS", "VDD", "VSS"]


def test_off_pfets_are_long():
    for size in (decoder.BUFFER_P, decoder.SELECT_P, decoder.GATE_P, decoder.CLOCK_P, decoder.DRIVER_P):
        assert size.l >= 0.18


@pytest.mark.parametrize("words", [4, 7, 0, "8"])
def test_decoder_needs_whole_groups(words):
    if words == 4:
        decoder.Geometry(words)
        return
    with pytest.raises(LayoutError, match="groups"):
        decoder.Geometry(words)


def test_geometry_mirrors_odd_words():
    geometry = decoder.Geometry(8)
    left, width = geometry.word_left(1), geometry.word_width
    assert geometry.column_x(0, 0) == round(geometry.word_left(0) + geometry.site, 4)
    assert geometry.column_x(1, 0) == round(left + width - geometry.site, 4)
    assert geometry.wordline_at(1, "RWLA") == round(left + width - geometry.wordline_x["RWLA"], 4)

    # the tap column between the groups
    assert geometry.word_left(4) == round(geometry.word_left(3) + width + geometry.tap_width, 4)


def test_strip_y_flips_odd_strips():
    geometry = decoder.Geometry(8)
    assert geometry.strip_y(0, 1.0) == 1.0
    assert geometry.strip_y(1, 1.0) == round(2 * HEIGHT - 1.0, 4)
    assert geometry.strip_y(2, 1.0) == round(2 * HEIGHT + 1.0, 4)


# the vertical stack

def test_stack_places_from_the_bottom_and_mirrors():
    layout = new_layout()
    box = db.Box(0, 0, 2000, HEIGHT_UNITS)
    low = plain(layout, "low", box)
    high = plain(layout, "high", box)
    column = tiler.stack(layout, [(low, False), (high, True)], "column")
    members = sorted(column.each_inst(), key=lambda instance: instance.bbox().bottom)
    assert [instance.cell.name for instance in members] == ["low", "high"]
    assert not members[0].trans.is_mirror() and members[1].trans.is_mirror()
    assert members[1].bbox() == db.Box(0, HEIGHT_UNITS, 2000, 2 * HEIGHT_UNITS)
    assert boundary_box(column) == db.Box(0, 0, 2000, 2 * HEIGHT_UNITS)


def test_stack_refuses_mixed_widths():
    layout = new_layout()
    low = plain(layout, "low", db.Box(0, 0, 2000, HEIGHT_UNITS))
    high = plain(layout, "high", db.Box(0, 0, 2340, HEIGHT_UNITS))
    with pytest.raises(LayoutError, match="differ in width"):
        tiler.stack(layout, [(low, False), (high, False)], "column")
    assert not layout.has_cell("column")


def test_stack_finds_an_unpartnered_edge_port():
    layout = new_layout()
    box = db.Box(0, 0, 2000, HEIGHT_UNITS)
    low = plain(layout, "low", box, [("A", 1000, HEIGHT_UNITS)])
    high = plain(layout, "high", box)
    with pytest.raises(LayoutError, match="abutment"):
        tiler.stack(layout, [(low, False), (high, False)], "column")
    assert not layout.has_cell("column")


def test_stack_needs_members():
    with pytest.raises(LayoutError, match="no members"):
        tiler.stack(new_layout(), [], "column")


# vias of a logic row

def _row():
    sketch = Sketch(new_layout(), "via_test")
    rules = sketch.kit.RULES
    plan = bitcell.Plan(rules, sketch.kit)
    return sketch, Row(sketch, 0.0, 6, frame(plan, rules))


def test_via_at_a_column_and_at_an_x():
    sketch, row = _row()
    assert row.via("A", "c", column=1) == row.x(1)
    assert row.via("B", "c", x=1.53) == 1.53
    vias = list(sketch.cell.shapes(sketch.layer("via")).each())
    assert len(vias) == 2


@pytest.mark.parametrize("where", [{}, {"column": 1, "x": 0.68}])
def test_via_needs_one_place(where):
    _, row = _row()
    with pytest.raises(LayoutError, match="column or at an x"):
        row.via("A", "c", **where)


def test_via_outside_the_row():
    _, row = _row()
    with pytest.raises(LayoutError, match="outside the row"):
        row.via("A", "c", x=row.width + 0.1)


def test_via_pad_blocks_the_next_track():
    # The pad is 0.26 um tall on a 0.23 um track, so metal on the next track beside it breaks m1.2.
    sketch, row = _row()
    row.via("A", "a", column=2)
    row.span("B", "b", row.x(1), row.x(3))
    with pytest.raises(LayoutError, match="m1.2"):
        row.draw()


def test_periphery_meets_every_line_of_the_array(built):
    # The decoder and the control cell sit side by side under the array, so every metal 2
    # port on the array's bottom edge needs a port of the same name at the same x on their
    # top edges, and they may have none of their own there.
    from rapidports.layout import abutment
    from rapidports.regfile import control

    layout, cells = built
    periphery = control.control_cell(layout)
    width = boundary_box(cells["decoder"]).width()
    below = {(port.name, port.point.x) for port in abutment.edge_ports(cells["array"])
             if port.layer == "met2" and port.point.y == 0}
    above = {(port.name, port.point.x) for port in abutment.edge_ports(cells["decoder"])
             if port.layer == "met2" and port.point.y == boundary_box(cells["decoder"]).top}
    above |= {(port.name, port.point.x + width) for port in abutment.edge_ports(periphery)
              if port.layer == "met2" and port.point.y == boundary_box(periphery).top}
    # the bitcells' own wordline labels stand beside the array's, at the same places
    assert len({x for _, x in below}) == 24 + 4 + 6
    assert {x for _, x in above} == {x for _, x in below}
    assert above <= below
