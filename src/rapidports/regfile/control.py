"""Register file control cell"""

from rapidports.layout import tiler
from rapidports.layout.common import Sketch, new_layout, snap_up
from rapidports.layout.logic import Row, frame, label_rails
from rapidports.regfile import ports
from rapidports.regfile.bitcell import Plan, Size, draw_tap, draw_tracks

# Device sizes (um)
# Every pfet is drawn at 0.18 um, which covers whichever of them is off in standby.
GATE_N = Size(0.42, 0.15)
GATE_P = Size(0.42, 0.18)
DRIVER_N = Size(0.7, 0.15)
DRIVER_P = Size(0.8, 0.18)

# Output enable NAND3
# Its nfets and its clk2 pfet of two fingers are wide, because clk2 falling through
# that pfet starts the release of both read buses.
ENABLE_N = Size(0.7, 0.15)
ENABLE_CLOCK_P = Size(0.8, 0.18)

CLOCK_FINGERS = 6
ENABLE_FINGERS = 2

NAME = "rf_control"
# The cell spans the two read ports above it
PORT_SITES = ports.READ_COLUMNS + 3
SITES = 2 * PORT_SITES
STRIPS = 6
TAP_SITES = 2
COLUMNS = SITES - 2 * TAP_SITES - 1

PORTS = ["CLK1", "CLK2", "RFEN", "RW", "RFS", "LAT", "LAT_N", "SEL", "SEL_N", "REN", "WEN", "CLK2B",
         "PCA_N", "OEA", "OEA_N", "PCB_N", "OEB", "OEB_N", "VDD", "VSS"]

# Metal 2 lanes: row column, then the (strip, track) places and cell edges each joins
# Lanes that overlap in y sit two columns apart, because lines one site apart would break m2.2.
LANES = {
    "RW": (2, ["bottom", (0, "wbl")]),
    "RFEN": (7, ["bottom", (0, "c")]),
    "CLK2": (16, ["bottom", (0, "wbl")]),
    "CLK1": (25, ["bottom", (4, "c"), (5, "c")]),
    "RFS": (31, ["bottom", (4, "c")]),
    "WEN_N": (4, [(0, "a"), (4, "c")]),
    "REN_N": (8, [(0, "g"), (2, "c")]),
    "OE_N": (14, [(0, "g"), (5, "wbl")]),
    "CLK2_N": (22, [(0, "a"), (3, "c")]),
    "REN": (6, [(2, "wbl"), (3, "wbl")]),
    "CLK2B": (11, [(2, "g"), (3, "g"), (4, "g")]),
    "LAT": (23, [(4, "a"), "stub"]),
    "LAT_N": (27, [(4, "a"), "stub"]),
    "SEL_N": (29, [(4, "a"), "stub"]),
    "SEL": (33, [(4, "a"), "stub"]),
    "PCA_N": (5, [(5, "a"), "top"]),
    "OEA": (13, [(5, "a"), "top"]),
    "OEA_N": (17, [(5, "a"), "top"]),
    "PCB_N": (PORT_SITES + 5, [(5, "a"), "top"]),
    "OEB": (PORT_SITES + 13, [(5, "a"), "top"]),
    "OEB_N": (PORT_SITES + 17, [(5, "a"), "top"]),
}

# The slice's latch clocks and selects reach the write ports through the block's metal 3,
# so their lines stop short of the top edge, where the read ports above have no partner.
STUB_GAP = 0.3

# Decoder tracks continued from the left edge
EDGE_TRACKS = {"REN": [(2, "f"), (3, "f")], "WEN": [(4, "f")], "CLK2B": [(2, "g"), (3, "g"), (4, "g")]}


def _round(value):
    return round(value, 4)


def lane(net):
    return LANES[net][0]


def _strip(layout, index, kit, devices=True):
    """A strip cell with tap columns at both ends of its row, and the row."""
    sketch = Sketch(layout, f"{NAME}_s{index}", kit)
    rules = sketch.kit.RULES
    plan = Plan(rules, sketch.kit)
    if not devices:
        return sketch, plan, None
    tap_width = draw_tap(sketch, plan, 0.0)
    row = Row(sketch, tap_width, COLUMNS, frame(plan, rules))
    draw_tap(sketch, plan, _round(tap_width + row.width))
    return sketch, plan, row


def _finish(sketch, plan, row):
    if row:
        row.draw()
    width = _round(SITES * plan.site_width)
    draw_tracks(sketch, plan, width)
    sketch.outline(0.0, 0.0, width, plan.height)
    return sketch.cell


def _output(row, net, column):
    """Bring an output contact column up to its lane on track a."""
    row.tie(column)
    row.connect(net, "a", [(column, "n")])
    row.via(net, "a", column=column)


def input_strip(layout, kit):
    """Enable and clock inputs: rw inverter, the two enable NANDs, the output enable NAND3 and the clk2 inverter."""
    sketch, plan, row = _strip(layout, 0, kit)

    # place the rw inverter and write enable NAND
    row.chain("n", 0, ["RW_N", "RW", "VSS", "RW", None, "RFEN", "WEN_N"], GATE_N.w, GATE_N.l)
    row.chain("p", 0, ["RW_N", "RW", "VDD", "RW", "WEN_N", "RFEN", "VDD"], GATE_P.w, GATE_P.l)

    # place the read enable NAND
    row.chain("n", 8, ["REN_N", "RFEN", None, "RW_N", "VSS"], GATE_N.w, GATE_N.l)
    row.chain("p", 8, ["REN_N", "RFEN", "VDD", "RW_N", "REN_N"], GATE_P.w, GATE_P.l)

    # place the output enable NAND3, with a second clk2 pfet past the nfet stack
    clock_p = ("CLK2", ENABLE_CLOCK_P.w, ENABLE_CLOCK_P.l)
    row.chain("n", 14, ["OE_N", "CLK2", None, "RFEN", None, "RW_N", "VSS"], ENABLE_N.w, ENABLE_N.l)
    row.chain("p", 14, ["OE_N", clock_p, "VDD", "RFEN", "OE_N", "RW_N", "VDD", clock_p, "OE_N"], GATE_P.w, GATE_P.l)

    # place the clk2 inverter, sized to drive the clock driver
    row.chain("n", 24, ["CLK2_N", "CLK2", "VSS", "CLK2", "CLK2_N"], DRIVER_N.w, DRIVER_N.l)
    row.chain("p", 24, ["CLK2_N", "CLK2", "VDD", "CLK2", "CLK2_N"], DRIVER_P.w, DRIVER_P.l)

    # add gate contacts and supplies
    for column, track in ((1, "wbl"), (3, "wbl"), (5, "c"), (9, "c"), (11, "e"), (15, "wbl"), (17, "c"), (19, "e"),
                          (21, "wbl"), (25, "wbl"), (27, "wbl")):
        row.head(column, track)
    for column, side in ((2, "n"), (2, "p"), (6, "p"), (10, "p"), (12, "n"), (16, "p"), (20, "n"), (20, "p"),
                         (26, "n"), (26, "p")):
        row.supply(column, side)
    for column in (0, 8, 14, 24, 28):
        row.tie(column)

    # bring the inputs in
    row.connect("RW", "wbl", [(1, "g"), (3, "g")])
    row.via("RW", "wbl", column=lane("RW"))
    row.connect("RFEN", "c", [(5, "g"), (9, "g"), (17, "g")])
    row.via("RFEN", "c", column=lane("RFEN"))
    row.connect("CLK2", "wbl", [(15, "g"), (21, "g"), (25, "g"), (27, "g")])
    row.via("CLK2", "wbl", column=lane("CLK2"))
    row.connect("RW_N", "e", [(0, "n"), (11, "g"), (19, "g")])

    # take the outputs out
    row.connect("WEN_N", "a", [(4, "p"), (6, "n")])
    row.via("WEN_N", "a", column=lane("WEN_N"))
    row.connect("REN_N", "g", [(8, "p"), (12, "p")])
    row.via("REN_N", "g", column=lane("REN_N"))
    row.connect("OE_N", "g", [(14, "p"), (18, "p"), (22, "p")])
    row.via("OE_N", "g", column=lane("OE_N"))
    row.connect("CLK2_N", "a", [(24, "n"), (28, "n")], reach=row.x(lane("CLK2_N")))
    row.via("CLK2_N", "a", column=lane("CLK2_N"))
    return _finish(sketch, plan, row)


def empty_strip(layout, index, kit):
    """Rails alone, under the lanes that pass."""
    sketch, plan, _ = _strip(layout, index, kit, devices=False)
    return _finish(sketch, plan, None)


def _clock_track(row):
    """CLK2B on track g from the left edge to its lane."""
    row.via("CLK2B", "g", column=lane("CLK2B"))
    row.span("CLK2B", "g", row.x(lane("CLK2B")), row.x(lane("CLK2B")), reach=0.0)


def enable_strip(layout, kit):
    """The read enable driver, two fingers each way, on track f out of the left edge."""
    sketch, plan, row = _strip(layout, 2, kit)

    # place the driver
    row.chain("n", 1, ["REN", "REN_N", "VSS", "REN_N", "REN"], DRIVER_N.w, DRIVER_N.l)
    row.chain("p", 1, ["REN", "REN_N", "VDD", "REN_N", "REN"], DRIVER_P.w, DRIVER_P.l)
    row.head(2, "c")
    row.head(4, "c")
    row.supply(3, "n")
    row.supply(3, "p")
    row.tie(1)
    row.tie(5)

    # join input and outputs
    row.connect("REN_N", "c", [(2, "g"), (4, "g")], reach=row.x(lane("REN_N")))
    row.via("REN_N", "c", column=lane("REN_N"))
    row.connect("REN", "f", [(1, "n"), (5, "n")], reach=0.0)
    row.connect("REN", "wbl", [(5, "n")], reach=row.x(lane("REN")))
    row.via("REN", "wbl", column=lane("REN"))

    # run CLK2B to its lane
    _clock_track(row)
    return _finish(sketch, plan, row)


def clock_strip(layout, kit):
    """The buffered clk2 driver, several fingers each way, and the read enable brought down to track f.

    The driver carries the 24 wordline gates of the decoder and their lines, which set
    most of the delay from clk2 to a wordline.
    """
    sketch, plan, row = _strip(layout, 3, kit)

    # place the driver
    start = 17
    pattern = ["CLK2B"]
    for finger in range(CLOCK_FINGERS):
        pattern += ["CLK2_N", "VSS" if finger % 2 == 0 else "CLK2B"]
    row.chain("n", start, pattern, DRIVER_N.w, DRIVER_N.l)
    row.chain("p", start, [net if net != "VSS" else "VDD" for net in pattern], DRIVER_P.w, DRIVER_P.l)
    gates = list(range(start + 1, start + len(pattern), 2))
    outputs = list(range(start, start + len(pattern), 4))
    for column in gates:
        row.head(column, "c")
    for column in range(start + 2, start + len(pattern), 4):
        row.supply(column, "n")
        row.supply(column, "p")
    for column in outputs:
        row.tie(column)

    # join input and output
    row.connect("CLK2_N", "c", [(column, "g") for column in gates], reach=row.x(lane("CLK2_N")))
    row.via("CLK2_N", "c", column=lane("CLK2_N"))
    row.connect("CLK2B", "g", [(column, "p") for column in outputs], reach=0.0)
    row.via("CLK2B", "g", column=lane("CLK2B"))

    # Land REN on track wbl and jump to f in li1, because a via pad on f would touch CLK2B on g.
    column = lane("REN")
    row.via("REN", "wbl", column=column)
    row.jumper(column, "wbl", "f", "REN")
    row.span("REN", "f", row.x(column), row.x(column), reach=0.0)
    return _finish(sketch, plan, row)


def write_strip(layout, kit):
    """The write enable driver on track f, and the latch clock and input select drivers for the slices."""
    sketch, plan, row = _strip(layout, 4, kit)

    # place the write enable driver
    row.chain("n", 1, ["WEN", "WEN_N", "VSS"], DRIVER_N.w, DRIVER_N.l)
    row.chain("p", 1, ["WEN", "WEN_N", "VDD"], DRIVER_P.w, DRIVER_P.l)
    row.head(2, "c")
    row.supply(3, "n")
    row.supply(3, "p")
    row.tie(1)

    # join input and output
    row.connect("WEN_N", "c", [(2, "g")], reach=row.x(lane("WEN_N")))
    row.via("WEN_N", "c", column=lane("WEN_N"))
    row.connect("WEN", "f", [(1, "n")], reach=0.0)
    _clock_track(row)

    # place the latch clock drivers
    row.chain("n", 23, ["LAT", "LAT_N", "VSS", "CLK1", "LAT_N"], DRIVER_N.w, DRIVER_N.l)
    row.chain("p", 23, ["LAT", "LAT_N", "VDD", "CLK1", "LAT_N"], DRIVER_P.w, DRIVER_P.l)

    # place the input select drivers
    row.chain("n", 29, ["SEL_N", "RFS", "VSS", "SEL_N", "SEL"], DRIVER_N.w, DRIVER_N.l)
    row.chain("p", 29, ["SEL_N", "RFS", "VDD", "SEL_N", "SEL"], DRIVER_P.w, DRIVER_P.l)

    # add gate contacts and supplies
    for column, track in ((24, "wblb"), (26, "c"), (30, "c"), (32, "wblb")):
        row.head(column, track)
    for column in (25, 31):
        row.supply(column, "n")
        row.supply(column, "p")

    # bring clk1 and rfs in
    row.connect("CLK1", "c", [(26, "g")], reach=row.x(lane("CLK1")))
    row.via("CLK1", "c", column=lane("CLK1"))
    row.connect("RFS", "c", [(30, "g")], reach=row.x(lane("RFS")))
    row.via("RFS", "c", column=lane("RFS"))

    # join stages and raise outputs
    row.connect("LAT_N", "wblb", [(24, "g"), (27, "n")])
    row.connect("SEL_N", "wblb", [(29, "n"), (32, "g")])
    for net, column in (("LAT", 23), ("LAT_N", 27), ("SEL_N", 29), ("SEL", 33)):
        _output(row, net, column)
    return _finish(sketch, plan, row)


def port_strip(layout, kit):
    """Precharge and output enable drivers for the two read ports, under their control lines."""
    sketch, plan, row = _strip(layout, 5, kit)
    clocks, enables, middles = [], [], []
    middle = "OE_M"
    for port, offset in (("A", 0), ("B", PORT_SITES)):
        precharge, enable, enable_n = f"PC{port}_N", f"OE{port}", f"OE{port}_N"

        # place the precharge driver
        base = offset + 3
        row.chain("n", base, ["VSS", "CLK1", precharge], DRIVER_N.w, DRIVER_N.l)
        row.chain("p", base, ["VDD", "CLK1", precharge], DRIVER_P.w, DRIVER_P.l)

        # place the enable driver, its output on the lane's column
        first = lane(enable) - 2 * ENABLE_FINGERS
        pattern = [enable]
        for finger in range(ENABLE_FINGERS):
            pattern += ["OE_N", "VSS" if finger % 2 == 0 else enable]
        row.chain("n", first, pattern, DRIVER_N.w, DRIVER_N.l)
        row.chain("p", first, [net if net != "VSS" else "VDD" for net in pattern], DRIVER_P.w, DRIVER_P.l)

        # place the complement driver from its lane
        # The lane's via lands on an output column, because the rail pad of a supply column would crowd it.
        start = lane(enable_n)
        pattern = [enable_n]
        for finger in range(ENABLE_FINGERS):
            pattern += [middle, "VSS" if finger % 2 == 0 else enable_n]
        row.chain("n", start, pattern, DRIVER_N.w, DRIVER_N.l)
        row.chain("p", start, [net if net != "VSS" else "VDD" for net in pattern], DRIVER_P.w, DRIVER_P.l)

        # add gate contacts and supplies
        row.head(base + 1, "c")
        clocks.append((base + 1, "g"))
        for column in range(first + 1, lane(enable), 2):
            row.head(column, "wbl")
            enables.append((column, "g"))
        for column in range(start + 1, start + len(pattern), 2):
            row.head(column, "wblb")
            middles.append((column, "g"))
        supplies = [base, *range(first + 2, lane(enable), 4), *range(start + 2, start + len(pattern), 4)]
        for column in supplies:
            row.supply(column, "n")
            row.supply(column, "p")

        # raise outputs
        _output(row, precharge, lane(precharge))
        for net, low, high in ((enable, first, lane(enable)), (enable_n, start, start + len(pattern) - 1)):
            ends = list(range(low, high + 1, 4))
            for column in ends:
                row.tie(column)
            row.connect(net, "a", [(column, "n") for column in ends], reach=row.x(lane(net)))
            row.via(net, "a", column=lane(net))

    # place one stage for both complement drivers, so that OE_N drives no more than five gates
    stage = lane("OEA_N") + 2 * ENABLE_FINGERS + 2
    row.chain("n", stage, [middle, "OE_N", "VSS"], DRIVER_N.w, DRIVER_N.l)
    row.chain("p", stage, [middle, "OE_N", "VDD"], DRIVER_P.w, DRIVER_P.l)
    row.head(stage + 1, "wbl")
    enables.append((stage + 1, "g"))
    row.supply(stage + 2, "n")
    row.supply(stage + 2, "p")
    row.tie(stage)
    row.connect(middle, "wblb", [*middles, (stage, "n")])

    # run clk1 and OE_N along the row
    row.connect("CLK1", "c", clocks)
    row.via("CLK1", "c", column=lane("CLK1"))
    row.connect("OE_N", "wbl", enables)
    row.via("OE_N", "wbl", column=lane("OE_N"))
    return _finish(sketch, plan, row)


def control_cell(layout=None, kit="sky130"):
    """Enables, clocks and selects for the decoder, the read ports and the slices."""
    layout = layout or new_layout()
    cells = [input_strip(layout, kit), empty_strip(layout, 1, kit), enable_strip(layout, kit),
             clock_strip(layout, kit), write_strip(layout, kit), port_strip(layout, kit)]
    top = tiler.stack(layout, [(cell, index % 2 == 1) for index, cell in enumerate(cells)], NAME, kit)
    _wire(Sketch(layout, NAME, kit, cell=top))
    return top


def _wire(sketch):
    """Metal 2 lanes between the strips and to the edges, and the port labels."""
    rules = sketch.kit.RULES
    plan = Plan(rules, sketch.kit)
    tracks = frame(plan, rules).tracks
    height = _round(STRIPS * plan.height)
    tap_width = _round(TAP_SITES * plan.site_width)
    column_x = lambda column: _round(tap_width + (column + 1) * plan.site_width)
    centre = lambda track: _round((tracks[track][0] + tracks[track][1]) / 2)

    strip_y = lambda strip, y: tiler.stacked_y(strip, plan.height, y)

    # draw the metal 2 lanes
    half = rules["via.1a"] / 2 + rules["m2.4"]
    end = rules["via.1a"] / 2 + rules["m2.5"]
    for net, (column, places) in LANES.items():
        x = column_x(column)
        vias = [place for place in places if isinstance(place, tuple)]
        ys = [strip_y(strip, centre(track)) for strip, track in vias]
        low = 0.0 if "bottom" in places else _round(min(ys) - end)
        high = height if "top" in places else _round(height - STUB_GAP) if "stub" in places else _round(max(ys) + end)
        sketch.box("met2", _round(x - half), low, _round(x + half), high)
        if "bottom" in places:
            sketch.label("met2", net, x, 0.2)
        if "top" in places or "stub" in places:
            sketch.label("met2", net, x, _round(high - 0.2))

    # label the decoder tracks
    for net, places in EDGE_TRACKS.items():
        for strip, track in places:
            sketch.label("met1", net, 0.2, strip_y(strip, centre(track)))

    # label every rail piece
    label_rails(sketch, frame(plan, rules), STRIPS, snap_up(SITES * plan.site_width / 2))
