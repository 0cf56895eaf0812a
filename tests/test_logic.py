"""Logic rows"""

import itertools

import klayout.db as db
import pytest

from rapidports.layout.common import LayoutError, Sketch, new_layout
from rapidports.layout.logic import Row, frame
from rapidports.regfile.bitcell import Plan
from rapidports.tech import sky130

RULES = sky130.RULES
TRACK_HALF = (RULES["ct.1"] + 2 * RULES["m1.4"]) / 2


def start(count=4, name="row"):
    """A sketch and an empty row of count columns on the bitcell's frame."""
    sketch = Sketch(new_layout(), name)
    plan = Plan(sketch.kit.RULES, sketch.kit)
    return sketch, Row(sketch, 0.0, count, frame(plan, sketch.kit.RULES))


def add_track(row, name, y):
    """Add a metal 1 track centred at y to the row's own frame."""
    row.frame.tracks[name] = (round(y - TRACK_HALF, 4), round(y + TRACK_HALF, 4))


def um(value):
    return round(value * 1000)


def shapes(sketch, layer):
    return list(sketch.cell.shapes(sketch.layer(layer)).each())


def inverter(n_width=0.52, p_width=0.79):
    sketch, row = start(3, name="inverter")
    row.chain("n", 0, ["VSS", "A", "Y"], n_width, 0.15)
    row.chain("p", 0, ["VDD", "A", "Y"], p_width, 0.18)
    row.head(1, "c")
    row.supply(0, "n")
    row.supply(0, "p")
    row.tie(2)
    row.connect("A", "c", [(1, "g")], reach="left")
    row.connect("Y", "wbl", [(2, None)], reach="right")
    row.draw()
    return sketch, row


def refused_or_clean(row, check, what):
    """Draw the row and pass if it refuses, or if the drawn layout keeps the rule check empty."""
    try:
        row.draw()
    except LayoutError as error:
        print(f"refused: {error}")
        return
    found = check()
    print(f"drawn with {found.count()} {what} violations")
    assert found.is_empty()


# frame

def test_frame_bands_lie_between_the_rails():
    sketch, row = start()
    rows = row.frame
    print(f"n band {rows.n_band}, p band {rows.p_band}, well at {rows.well} um, pitch {rows.pitch} um")
    assert rows.pitch == pytest.approx(RULES["li.1"] + RULES["li.3"])
    assert 0 < rows.n_band[0] < rows.n_band[1] < rows.well < rows.p_band[0] < rows.p_band[1] < rows.height
    assert rows.p_band[0] - rows.well >= RULES["difftap.8"] - 1e-9
    assert row.width == pytest.approx(5 * rows.pitch)

    # check a gate contact on any channel track keeps licon.14 to n and licon.9 to p diffusion
    half = RULES["licon.1"] / 2
    for track in ("c", "wbl", "wblb", "e"):
        y = row.y(track)
        assert y - half - rows.n_band[1] >= RULES["licon.14"] - 1e-9, track
        assert rows.p_band[0] - y - half >= RULES["licon.9"] - 1e-9, track


@pytest.mark.parametrize("gap, passes", [(0.0, True), (-0.005, False)])
def test_frame_tracks_below_the_supply_rail(gap, passes):
    sketch = Sketch(new_layout(), "frame")
    plan = Plan(sketch.kit.RULES, sketch.kit)
    limit = round(frame(plan, RULES).tracks["g"][1] + RULES["m1.2"] + gap, 3)

    # lower the supply rail of the plan to the top track's spacing
    plan.vdd = (limit, plan.vdd[1])
    print(f"supply rail from {limit} um")
    if passes:
        assert frame(plan, RULES).tracks["vdd"][0] == limit
        return
    with pytest.raises(LayoutError, match="run into the supply rail"):
        frame(plan, RULES)


def test_supply_contacts_meet_their_mirror_images():
    sketch, row = start(3)
    row.chain("n", 0, ["VSS", "A", "Y"], 0.42, 0.15)
    row.chain("p", 0, ["VDD", "A", "Y"], 0.42, 0.15)
    row.head(1, "c")
    row.supply(0, "n")
    row.supply(0, "p")
    row.draw()

    # draw the rails as the cells that hold a row do
    for track in ("vss", "vdd"):
        sketch.box("met1", 0.0, row.frame.tracks[track][0], row.width, row.frame.tracks[track][1])
    metal, li = sketch.region("met1"), sketch.region("li")
    cuts = sorted((shape.box for shape in shapes(sketch, "mcon")), key=lambda box: box.bottom)
    edges = (0, um(row.frame.height))
    print("rail contacts:", [str(cut) for cut in cuts])
    assert len(cuts) == 2
    enclosure = db.Vector(um(RULES["m1.5"]), um(RULES["m1.4"]))
    for cut, edge in zip(cuts, edges):
        assert cut.center().x == um(row.x(0))

        # check the cut and its image in the row mirrored about this edge coincide or keep ct.2
        image = db.Box(cut.left, 2 * edge - cut.top, cut.right, 2 * edge - cut.bottom)
        assert image == cut or max(image.bottom - cut.top, cut.bottom - image.top) >= um(RULES["ct.2"])

        # check the rail with its pad encloses the cut, and the li1 covers it
        assert (db.Region(cut.enlarged(enclosure)) - metal).is_empty()
        assert (db.Region(cut) - li).is_empty()


# chain arguments

@pytest.mark.parametrize("pattern", [["VSS", "A"], [None, "A", "Y"], ["VSS", "A", None], ["VSS"] + ["A", "Y"] * 2 + ["A"]])
def test_chain_starts_and_ends_on_a_contact(pattern):
    sketch, row = start(8)
    print(f"chain {pattern}")
    with pytest.raises(LayoutError, match="starts and ends on a contact"):
        row.chain("n", 0, pattern, 0.42, 0.15)


@pytest.mark.parametrize("pattern", [["VSS", None, "Y"], ["VSS", (None, 0.5), "Y"], ["VSS", "A", None, None, "Y"]])
def test_gate_needs_a_net(pattern):
    sketch, row = start(8)
    print(f"chain {pattern}")
    with pytest.raises(LayoutError, match="has no net"):
        row.chain("n", 0, pattern, 0.42, 0.15)


def test_chain_side_is_n_or_p():
    sketch, row = start()
    print("chain on side x")
    with pytest.raises(LayoutError, match="n or p row"):
        row.chain("x", 0, ["VSS", "A", "Y"], 0.42, 0.15)


@pytest.mark.parametrize("side", ["n", "p"])
def test_widest_width_fits_the_band(side):
    sketch, row = start()
    band = row.frame.n_band if side == "n" else row.frame.p_band
    widest = round(band[1] - band[0], 3)
    print(f"{side} band holds {widest} um")
    row.chain(side, 0, ["VSS", "A", "Y"], widest, 0.15)
    with pytest.raises(LayoutError, match="does not fit"):
        start()[1].chain(side, 0, ["VSS", "A", "Y"], round(widest + 0.005, 3), 0.15)

    # check the drawn diffusion keeps to the band
    row.head(1, "c" if side == "n" else "e")
    row.draw()
    box = sketch.region("diff").bbox()
    assert (box.bottom, box.top) == (um(band[0]), um(band[1]))


def test_gate_of_its_own_width_must_fit_too():
    sketch, row = start(6)
    band = row.frame.n_band
    print("second gate wider than the n band")
    with pytest.raises(LayoutError, match="does not fit"):
        row.chain("n", 0, ["VSS", "A", "X", ("B", round(band[1] - band[0] + 0.005, 3)), "Y"], 0.42, 0.15)


def test_longest_gate_keeps_licon_11():
    pitch = RULES["li.1"] + RULES["li.3"]
    longest = round(2 * (pitch - RULES["licon.1"] / 2 - RULES["licon.11"]), 3)
    print(f"longest gate {longest} um")
    sketch, row = start()
    row.chain("n", 0, ["VSS", "A", "Y"], 0.42, longest)
    row.head(1, "c")
    row.draw()
    gate = sketch.region("poly") & sketch.region("diff")
    assert gate.bbox().width() == um(longest)
    assert gate.separation_check(sketch.region("licon") & sketch.region("diff"), um(RULES["licon.11"])).is_empty()

    # a gate centred on a column must be a whole number of 0.01 um long
    with pytest.raises(LayoutError, match="0.01 um"):
        start(6)[1].chain("n", 0, ["VSS", ("A", 0.42, round(longest + 0.005, 3)), "Y"], 0.42, 0.15)

    # a longer gate moves its contacts out by a column each
    sketch, row = start(6)
    row.chain("n", 0, ["VSS", ("A", 0.42, round(longest + 0.01, 3)), "Y"], 0.42, 0.15)
    print(f"gate of {longest + 0.01:.3f} um in column {next(index for index, column in enumerate(row.columns) if column.gates)}")
    assert row.columns[2].gates["n"].length == pytest.approx(longest + 0.01)
    assert set(row.columns[4].contacts) == {"n"} and not row.columns[1].contacts and not row.columns[3].contacts
    row.head(2, "c")
    row.draw()
    gate = sketch.region("poly") & sketch.region("diff")
    assert gate.separation_check(sketch.region("licon") & sketch.region("diff"), um(RULES["licon.11"])).is_empty()


# columns

@pytest.mark.parametrize("first, pattern, column", [
    (4, ["Y", "B", "Z"], 4),
    (0, ["Z", "B", "W", "C", "V"], 2),
])
def test_two_chains_in_one_column(first, pattern, column):
    sketch, row = start(8)
    row.chain("n", 2, ["VSS", "A", "Y"], 0.42, 0.15)
    print(f"n chain {pattern} from column {first} over the chain in columns 2 to 4")
    with pytest.raises(LayoutError, match=f"column {column} already holds n diffusion"):
        row.chain("n", first, pattern, 0.42, 0.15)

    # place a p chain over the same columns
    row.chain("p", 2, ["VDD", "A", "Y"], 0.42, 0.15)


@pytest.mark.parametrize("column", [-1, 4])
def test_column_outside_the_row(column):
    sketch, row = start(4)
    print(f"column {column} of 4")
    with pytest.raises(LayoutError, match="outside the row of 4"):
        row.x(column)
    with pytest.raises(LayoutError, match="outside the row"):
        row.head(column, "c")
    with pytest.raises(LayoutError, match="outside the row"):
        row.mcon(column, "c")


def test_chain_running_past_the_end():
    sketch, row = start(4)
    print("chain of five columns from column 2 of 4")
    with pytest.raises(LayoutError, match="column 4 is outside the row of 4"):
        row.chain("n", 2, ["VSS", "A", "Y"], 0.42, 0.15)


def test_li_outside_the_row_is_refused_when_drawn():
    sketch, row = start(4)
    row.add_li(4, 0.3, 0.6, "A")
    print("li1 in column 4 of 4")
    with pytest.raises(LayoutError, match="outside the row"):
        row.draw()


# gate contacts

def test_gate_without_contact():
    sketch, row = start()
    row.chain("n", 0, ["VSS", "A", "Y"], 0.42, 0.15)
    print("drawing a gate with no head")
    with pytest.raises(LayoutError, match="gate A in column 1 has no contact"):
        row.draw()


def test_head_needs_a_gate():
    sketch, row = start()
    row.chain("n", 0, ["VSS", "A", "Y"], 0.42, 0.15)
    print("heads on a contact column and on a missing p gate")
    with pytest.raises(LayoutError, match="column 0 holds no gate"):
        row.head(0, "c")
    with pytest.raises(LayoutError, match="holds no p gate"):
        row.head(1, "e", "p")


def test_joined_gate_takes_no_side():
    sketch, row = start()
    row.chain("n", 0, ["VSS", "A", "Y"], 0.42, 0.15)
    row.chain("p", 0, ["VDD", "A", "Y"], 0.42, 0.15)
    print("joined gate given side n")
    with pytest.raises(LayoutError, match="joins both rows"):
        row.head(1, "c", "n")
    row.head(1, "c")
    row.draw()
    assert sketch.region("poly").merged().count() == 1


def test_split_gate_needs_both_heads():
    sketch, row = start()
    row.chain("n", 0, ["VSS", "A", "Y"], 0.42, 0.15)
    row.chain("p", 0, ["VDD", "B", "Y"], 0.42, 0.15)
    row.head(1, "c", "n")
    print("split gate with its p head missing")
    with pytest.raises(LayoutError, match=r"has no contact \(p\)"):
        row.draw()


@pytest.mark.parametrize("gap, passes", [(0.0, True), (-0.005, False)])
def test_split_gate_heads_keep_poly_2(gap, passes):
    sketch, row = start()

    # place the p head just far enough above the n head for poly.2 between the two poly heads
    head = RULES["licon.1"] / 2 + RULES["licon.8a"]
    low = row.y("c")
    high = round(low + 2 * head + RULES["poly.2"] + gap, 3)
    add_track(row, "high", high)
    row.chain("n", 0, ["VSS", "A", "Y"], 0.42, 0.15)
    row.chain("p", 0, ["VDD", "B", "Y"], 0.42, 0.15)
    row.head(1, "c", "n")
    row.head(1, "high", "p")
    print(f"split gate heads at y = {low} and {high} um")
    if not passes:
        with pytest.raises(LayoutError, match="closer than poly.2"):
            row.draw()
        return
    row.draw()
    poly = sketch.region("poly").merged()
    assert poly.count() == 2
    assert poly.space_check(um(RULES["poly.2"])).is_empty()


@pytest.mark.parametrize("track, passes", [("wbl", False), ("wblb", True)])
def test_split_gate_heads_on_bitcell_tracks(track, passes):
    sketch, row = start()
    row.chain("n", 0, ["VSS", "A", "Y"], 0.42, 0.15)
    row.chain("p", 0, ["VDD", "B", "Y"], 0.42, 0.15)
    row.head(1, "c", "n")
    row.head(1, track, "p")
    print(f"split heads on tracks c and {track}")
    if passes:
        row.draw()
        return
    with pytest.raises(LayoutError, match="closer than poly.2"):
        row.draw()


# li1, metal 1 and mcon spacing

@pytest.mark.parametrize("gap, passes", [(0.0, True), (-0.005, False)])
def test_li_of_two_nets_keeps_li_3(gap, passes):
    sketch, row = start()
    low = round(0.6 + RULES["li.3"] + gap, 3)
    row.add_li(1, 0.3, 0.6, "P")
    row.add_li(1, low, 1.0, "Q")
    print(f"li1 of P to 0.6 um and of Q from {low} um in column 1")
    if not passes:
        with pytest.raises(LayoutError, match="li1 of P and Q collide in column 1"):
            row.draw()
        return
    row.draw()
    li = sketch.region("li")
    assert li.merged().count() == 2
    assert li.space_check(um(RULES["li.3"])).is_empty()


def test_li_of_one_net_merges():
    sketch, row = start()
    row.add_li(1, 0.3, 0.6, "P")
    row.add_li(1, 0.7, 1.0, "P")
    print("two pieces of P's li1 0.1 um apart")
    row.draw()
    box = sketch.region("li").merged()
    assert box.count() == 1 and box.bbox().height() == um(0.7)


@pytest.mark.parametrize("gap, passes", [(0.0, True), (-0.005, False)])
def test_metal_of_two_nets_keeps_m1_2(gap, passes):
    sketch, row = start()
    low = round(0.5 + RULES["m1.2"] + gap, 3)
    row.add_metal("c", 0.0, 0.5, "P")
    row.add_metal("c", low, 1.0, "Q")
    print(f"metal 1 of P to 0.5 um and of Q from {low} um on track c")
    if not passes:
        with pytest.raises(LayoutError, match="metal 1 of P and Q collide on track c"):
            row.draw()
        return
    row.draw()
    metal = sketch.region("met1")
    assert metal.merged().count() == 2
    assert metal.space_check(um(RULES["m1.2"])).is_empty()


def test_connected_nets_collide_on_a_track():
    sketch, row = start(6)
    row.connect("P", "c", [(0, None)], reach="right")
    row.connect("Q", "c", [(4, None)])
    print("P runs to the right edge over Q's mcon on track c")
    with pytest.raises(LayoutError, match="collide on track c"):
        row.draw()


def test_mcons_one_site_apart():
    sketch, row = start()
    row.mcon(0, "c")
    print("mcons in columns 0 and 1 on track c")
    with pytest.raises(LayoutError, match="closer than ct.2"):
        row.mcon(1, "c")
    with pytest.raises(LayoutError, match="closer than ct.2"):
        row.connect("P", "c", [(1, None)])


def test_mcons_two_sites_apart():
    sketch, row = start()
    row.connect("P", "c", [(0, None), (2, None)])
    row.connect("Q", "wbl", [(1, None)])
    print("mcons two sites apart on track c and one on the next track")
    row.draw()
    cuts = sketch.region("mcon")
    assert cuts.count() == 3
    assert cuts.space_check(um(RULES["ct.2"])).is_empty()


# ties and supplies

def test_tie_needs_n_and_p_contacts_of_one_net():
    sketch, row = start(6)
    row.chain("n", 0, ["VSS", "A", "Y", "B", "Z"], 0.42, 0.15)
    row.chain("p", 0, ["VDD", "A", "Y"], 0.42, 0.15)
    print("ties of VSS to VDD, of Z to nothing and of Y to Y")
    with pytest.raises(LayoutError, match="column 0 has no n and p contact of one net"):
        row.tie(0)
    with pytest.raises(LayoutError, match="column 4 has no n and p contact"):
        row.tie(4)
    with pytest.raises(LayoutError, match="column 3 has no n and p contact"):
        row.tie(3)
    row.tie(2)


def test_supply_needs_a_contact():
    sketch, row = start(6)
    row.chain("n", 0, ["VSS", "A", None, "B", "Y"], 0.42, 0.15)
    print("supply on a gate and on an uncontacted column")
    for column in (1, 2):
        with pytest.raises(LayoutError, match=f"column {column} holds no n contact"):
            row.supply(column, "n")


# a clean inverter

def test_inverter_draws_its_devices():
    sketch, row = inverter()
    counts = {layer: len(shapes(sketch, layer)) for layer in ("licon", "mcon", "poly", "diff")}
    print(f"inverter shapes: {counts}")

    # count one n cut and two p cuts in each contact column, and one cut on the gate
    assert counts == {"licon": 7, "mcon": 4, "poly": 3, "diff": 2}
    assert sketch.region("poly").merged().count() == 1

    # check the two devices and their drawn widths
    gates = sketch.region("poly") & sketch.region("diff")
    widths = sorted((box.height(), box.width()) for box in (gate.bbox() for gate in gates.each()))
    assert widths == [(um(0.52), um(0.15)), (um(0.79), um(0.18))]
    heights = sorted(shape.box.height() for shape in shapes(sketch, "diff"))
    assert heights == [um(0.52), um(0.79)]


def test_inverter_is_on_the_grid():
    sketch, row = inverter()
    layout = sketch.layout
    grid = um(sky130.GRID)
    count = 0
    for index in layout.layer_indexes():
        for shape in sketch.cell.shapes(index).each():
            points = [shape.text.trans.disp.to_p()] if shape.is_text() else list(shape.polygon.each_point_hull())
            count += 1
            assert all(point.x % grid == 0 and point.y % grid == 0 for point in points), str(shape)
    print(f"{count} inverter shapes on the {sky130.GRID} um grid")
    assert count > 0


def test_inverter_metal_keeps_its_spacing():
    sketch, row = inverter()
    space = um(RULES["m1.2"])
    metal = sketch.region("met1")
    assert metal.space_check(space).is_empty()

    # build each net's metal 1 from the row's tracks and check it against every other net
    nets = {}
    for track, pieces in row.metal.items():
        y1, y2 = row.frame.tracks[track]
        for low, high, net in pieces:
            nets.setdefault(net, db.Region()).insert(db.Box(um(low), um(y1), um(high), um(y2)))
    print(f"metal 1 nets {sorted(nets)}")
    assert sorted(nets) == ["A", "Y"]
    for first, second in itertools.combinations(sorted(nets), 2):
        assert (nets[first] & metal).separation_check(nets[second] & metal, space).is_empty()

    # check that only the rail pads lie off the tracks
    tracked = db.Region()
    for region in nets.values():
        tracked += region
    pads = sorted((pad.bbox() for pad in (metal - tracked).merged().each()), key=lambda box: box.bottom)
    assert len(pads) == 2
    for pad, edge in zip(pads, (0, um(row.frame.height))):
        assert edge in (pad.bottom, pad.top)


def test_inverter_li_and_npc():
    sketch, row = inverter()
    li = sketch.region("li")
    print(f"inverter li1 in {li.merged().count()} pieces")
    assert li.merged().count() == 4
    assert li.space_check(um(RULES["li.3"])).is_empty()
    assert li.width_check(um(RULES["li.1"])).is_empty()
    assert sketch.region("npc").merged().count() == 1


# known weaknesses

def test_line_pad_keeps_m1_2_to_the_next_track():
    sketch, row = start(6)
    row.connect("B", "b", [(0, None), (4, None)])
    row.line(2, "C", "c")
    print("metal 2 line on track c over metal 1 of B on track b")
    refused_or_clean(row, lambda: sketch.region("met1").space_check(um(RULES["m1.2"])), "m1.2")


def test_chains_in_neighbouring_columns():
    sketch, row = start(8)
    row.chain("n", 0, ["VSS", "A", "Y"], 0.42, 0.15)
    print("n chains in columns 0 to 2 and 3 to 5")
    with pytest.raises(LayoutError, match="no free column"):
        row.chain("n", 3, ["VSS", "B", "Z"], 0.42, 0.15)

    # one free column between them keeps difftap.3
    row.chain("n", 4, ["VSS", "B", "Z"], 0.42, 0.15)
    row.head(1, "c")
    row.head(5, "c")
    row.draw()
    assert sketch.region("diff").space_check(um(RULES["difftap.3"])).is_empty()


def test_heads_in_neighbouring_columns():
    sketch, row = start(6)
    row.chain("n", 0, ["VSS", "A", "Y"], 0.42, 0.15)
    row.chain("p", 1, ["VDD", "B", "Z"], 0.42, 0.15)
    row.head(1, "c")
    row.head(2, "c")
    row.connect("A", "c", [(1, "g")])
    row.connect("B", "wblb", [(2, "g")])
    print("n gate in column 1 and p gate in column 2, both headed on track c")
    refused_or_clean(row, lambda: sketch.region("poly").space_check(um(RULES["poly.2"])), "poly.2")


def test_head_over_its_own_diffusion():
    sketch, row = start()
    row.chain("n", 0, ["VSS", "A", "Y"], 0.42, 0.15)
    print("n gate headed on track a, inside the n band")
    with pytest.raises(LayoutError, match="licon.14"):
        row.head(1, "a")


@pytest.mark.parametrize("call", ["connect outside", "tie outside", "supply outside", "connect without diffusion"])
def test_terminal_errors_are_layout_errors(call):
    sketch, row = start(4)
    row.chain("n", 0, ["VSS", "A", "Y"], 0.42, 0.15)
    calls = {
        "connect outside": lambda: row.connect("P", "c", [(4, "n")]),
        "tie outside": lambda: row.tie(4),
        "supply outside": lambda: row.supply(4, "n"),
        "connect without diffusion": lambda: row.connect("P", "c", [(3, "n")]),
    }
    print(call)
    with pytest.raises(LayoutError):
        calls[call]()


def test_connect_to_a_contact_of_another_net():
    sketch, row = start()
    row.chain("n", 0, ["VSS", "A", "Y"], 0.42, 0.15)
    print("connecting P to the VSS contact of column 0")
    with pytest.raises(LayoutError):
        row.connect("P", "c", [(0, "n")])


@pytest.mark.parametrize("width, length", [(0.2, 0.15), (0.42, 0.1)])
def test_chain_refuses_devices_below_the_model(width, length):
    sketch, row = start()
    print(f"n chain of {width} x {length} um")
    with pytest.raises(LayoutError):
        row.chain("n", 0, ["VSS", "A", "Y"], width, length)


def test_failed_chain_leaves_the_row_unchanged():
    sketch, row = start(6)
    print("a chain whose second gate is too wide, then the corrected chain")
    with pytest.raises(LayoutError, match="does not fit"):
        row.chain("n", 0, ["VSS", "A", "X", ("B", 0.8), "Y"], 0.42, 0.15)
    row.chain("n", 0, ["VSS", "A", "X", "B", "Y"], 0.42, 0.15)
