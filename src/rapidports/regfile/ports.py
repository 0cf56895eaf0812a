"""Register file write and read ports"""

from rapidports.layout.common import LayoutError, Sketch, new_layout, snap_up
from rapidports.layout.logic import Row, frame
from rapidports.regfile.bitcell import Plan, Size, draw_tap, draw_tracks

# Device sizes (um)
# Every pfet that is off in standby is drawn at 0.18 um, because an off pfet of
# 0.15 um leaks about twenty times more at ff 1.98 V 125 C.
MUX_N = Size(0.42, 0.15)
MUX_P = Size(0.42, 0.18)
LATCH_N = Size(0.42, 0.15)
LATCH_P = Size(0.42, 0.18)
WRITE_N = Size(0.7, 0.15)
WRITE_P = Size(0.8, 0.18)
PRECHARGE_P = Size(0.8, 0.18)
KEEPER_P = Size(0.42, 1.0)
SENSE_N = Size(0.7, 0.15)
SENSE_P = Size(0.42, 0.18)
GATE_N = Size(0.42, 0.15)
GATE_P = Size(0.42, 0.18)
DRIVER_N = Size(0.7, 0.15)
DRIVER_P = Size(0.8, 0.18)

# Output path sizes
# The NAND's nfets and enable pfet, and the NOR's enable nfet, are wider than the
# other gate devices because they set the read of a 1 and the release of the bus.
NAND_N = Size(0.7, 0.15)
ENABLE_P = Size(0.8, 0.18)
ENABLE_N = Size(0.7, 0.15)
PULL_UP_FINGERS = 4
PULL_DOWN_FINGERS = 2

# Each read port reads its bitline from one track and drives its output out on the
# same track, while the other track passes through: read bitline B passes port A,
# and port A's output passes port B.
READ = {
    "A": {"track": "a", "other": "b", "bitline": "RBLA", "output": "QA", "through": "RBLB",
          "precharge": "PCA_N", "enable": "OEA", "enable_n": "OEA_N"},
    "B": {"track": "b", "other": "a", "bitline": "RBLB", "output": "QB", "through": "QA",
          "precharge": "PCB_N", "enable": "OEB", "enable_n": "OEB_N"},
}

WRITE_COLUMNS = 24
READ_COLUMNS = 31

# Columns of the write port's control lines in metal 2
WRITE_LINES = {"RFS": 2, "RFS_N": 4, "LAT": 8, "LAT_N": 12}


def _names(port):
    if port not in READ:
        raise LayoutError(f"a read port is A or B, not {port!r}")
    return READ[port]


def _edge_track(sketch, net, band, x1, x2, label_x):
    sketch.box("met1", x1, band[0], x2, band[1])
    sketch.label("met1", net, label_x, snap_up((band[0] + band[1]) / 2))


def _fingers(output, gate, rail, count):
    """A chain pattern of count fingers that share their rail and output contacts."""
    pattern = [output]
    for finger in range(count):
        pattern += [gate, rail if finger % 2 == 0 else output]
    return pattern


def write_port(kit="sky130", layout=None, name="rf_write_port"):
    layout = layout or new_layout()
    sketch = Sketch(layout, name, kit)
    rules = sketch.kit.RULES
    plan = Plan(rules, sketch.kit)
    rows = frame(plan, rules)
    row = Row(sketch, 0.0, WRITE_COLUMNS, rows)
    tap_left = row.width

    # input multiplexer, with the p chain reversed so that each gate joins both rows
    row.chain("n", 1, ["MD", "RFS", "X", "RFS_N", "Y"], MUX_N.w, MUX_N.l)
    row.chain("p", 1, ["Y", "RFS", "X", "RFS_N", "MD"], MUX_P.w, MUX_P.l)

    # latch: the input gate and the feedback inverter share their clock columns
    row.chain("n", 7, ["X", "LAT", "D", "DB", None, "LAT_N", "VSS"], LATCH_N.w, LATCH_N.l)
    row.chain("p", 7, ["VDD", "LAT", None, "DB", "D", "LAT_N", "X"], LATCH_P.w, LATCH_P.l)
    row.chain("n", 15, ["VSS", "D", "DB"], LATCH_N.w, LATCH_N.l)
    row.chain("p", 15, ["VDD", "D", "DB"], LATCH_P.w, LATCH_P.l)

    # write bitline drivers
    row.chain("n", 19, ["WBL", "DB", "VSS", "D", "WBLB"], WRITE_N.w, WRITE_N.l)
    row.chain("p", 19, ["WBL", "DB", "VDD", "D", "WBLB"], WRITE_P.w, WRITE_P.l)

    # gate contacts
    for column, track in ((2, "c"), (4, "wbl"), (8, "wblb"), (10, "wblb"), (12, "wblb"), (16, "c"), (20, "wblb"), (22, "c")):
        row.head(column, track)

    # supplies
    for column, side in ((7, "p"), (13, "n"), (15, "n"), (15, "p"), (21, "n"), (21, "p")):
        row.supply(column, side)
    for column in (3, 17, 19, 23):
        row.tie(column)

    # data inputs from the left edge
    # MD reaches the p contact of column 5 over track g and Y the n contact of column 5,
    # through li1 jumpers in the two free columns.
    row.connect("MD", "a", [(0, None)], reach="left")
    row.connect("MD", "g", [(0, None), (5, "p")])
    row.add_li(0, row.y("a"), row.y("g"), "MD")
    row.bridge(0, *row.contact_span(1, "n"), "MD")
    row.connect("Y", "f", [(1, "p"), (6, None)], reach="left")
    row.add_li(6, row.contact_span(5, "n")[0], row.y("f"), "Y")
    row.bridge(5, *row.contact_span(5, "n"), "Y")

    # latch and driver nets
    row.connect("X", "e", [(3, None), (7, "n"), (13, "p")])
    row.connect("D", "c", [(9, "n"), (11, "p"), (16, "g"), (22, "g")])
    row.connect("DB", "wblb", [(10, "g"), (17, None), (20, "g")])
    row.connect("WBL", "wbl", [(19, None)], reach="right")
    row.connect("WBLB", "wblb", [(23, None)], reach="right")

    # control lines in metal 2
    for net, track in (("RFS", "c"), ("RFS_N", "wbl"), ("LAT", "g"), ("LAT_N", "g")):
        column = WRITE_LINES[net]
        row.connect(net, track, [(column, "g")])
        row.line(column, net, track)
    row.draw()

    # tap column, with the bitlines carried to the right edge
    width = round(tap_left + draw_tap(sketch, plan, tap_left), 4)
    tracks = rows.tracks
    _edge_track(sketch, "WBL", tracks["wbl"], tap_left, width, round(width - 0.17, 4))
    _edge_track(sketch, "WBLB", tracks["wblb"], tap_left, width, round(width - 0.17, 4))
    _edge_track(sketch, "RBLA", tracks["a"], tap_left, width, round(width - 0.17, 4))
    _edge_track(sketch, "RBLB", tracks["b"], tap_left, width, round(width - 0.17, 4))
    sketch.label("met1", "MD", 0.17, row.y("a"))
    sketch.label("met1", "Y", 0.17, row.y("f"))
    draw_tracks(sketch, plan, width)
    sketch.outline(0.0, 0.0, width, plan.height)
    return sketch.cell


def read_port(port="A", kit="sky130", layout=None, name=None):
    names = _names(port)
    layout = layout or new_layout()
    sketch = Sketch(layout, name or f"rf_read_port_{port.lower()}", kit)
    rules = sketch.kit.RULES
    plan = Plan(rules, sketch.kit)
    rows = frame(plan, rules)
    tap_width = draw_tap(sketch, plan, 0.0)
    row = Row(sketch, tap_width, READ_COLUMNS, rows)
    width = round(tap_width + row.width, 4)
    track, other = names["track"], names["other"]

    # keeper, precharge and sense inverter
    # The keeper holds a bitline that reads 0 at the supply. Without it a bitline left
    # floating in standby leaks down until the sense inverter conducts.
    row.chain("p", 0, ["VDD", ("S", KEEPER_P.w, KEEPER_P.l), "RBL", "PC_N", "VDD", ("RBL", SENSE_P.w), "S"],
              PRECHARGE_P.w, PRECHARGE_P.l)
    row.chain("n", 6, ["VSS", "RBL", "S"], SENSE_N.w, SENSE_N.l)

    # NAND of sense and enable, driving the output pfet
    row.chain("n", 10, ["PG", "S", None, "OE", "VSS"], NAND_N.w, NAND_N.l)
    row.chain("p", 10, ["PG", "S", "VDD", ("OE", ENABLE_P.w, ENABLE_P.l), "PG"], GATE_P.w, GATE_P.l)

    # NOR of sense and the inverted enable, driving the output nfet
    row.chain("n", 16, ["NG", ("OE_N", ENABLE_N.w, ENABLE_N.l), "VSS", "S", "NG"], GATE_N.w, GATE_N.l)
    row.chain("p", 16, ["VDD", "OE_N", None, "S", "NG"], GATE_P.w, GATE_P.l)

    # three-state output driver, its pfet of more fingers than its nfet
    start = 22
    pull_down, pull_up = _fingers("Q", "NG", "VSS", PULL_DOWN_FINGERS), _fingers("Q", "PG", "VDD", PULL_UP_FINGERS)
    row.chain("n", start, pull_down, DRIVER_N.w, DRIVER_N.l)
    row.chain("p", start, pull_up, DRIVER_P.w, DRIVER_P.l)
    outputs = [start + column for column in range(0, len(pull_up), 4)]

    # gate contacts
    for column, head in ((2, "wbl"), (5, "e"), (7, "c"), (11, "wbl"), (13, "wblb"), (17, "wblb"), (19, "wbl")):
        row.head(column, head)
    for column in range(start + 1, start + len(pull_up), 2):
        if column < start + len(pull_down):
            row.head(column, "c", "n")
        row.head(column, "e", "p")

    # supplies
    for column, side in ((0, "p"), (6, "n"), (6, "p"), (12, "p"), (14, "n"), (16, "p"), (18, "n")):
        row.supply(column, side)
    for column in range(start + 2, start + len(pull_up), 4):
        if column < start + len(pull_down):
            row.supply(column, "n")
        row.supply(column, "p")
    for column in (8, 10, 20):
        row.tie(column)
    for column in outputs:
        if column < start + len(pull_down):
            row.tie(column)

    # signal nets
    bitline, output = names["bitline"], names["output"]
    row.connect("RBL", track, [(4, "p"), (7, "g")], reach="left")
    row.connect("S", "wbl", [(2, "g"), (8, None), (11, "g"), (19, "g")])
    gates = range(start + 1, start + len(pull_up), 2)
    row.connect("PG", "e", [(10, None), (14, "p"), *((column, "gp" if column < start + len(pull_down) else "g") for column in gates)])
    row.connect("NG", "c", [(16, "n"), (20, None), *((column, "gn") for column in gates if column < start + len(pull_down))])
    row.connect("Q", track, [(column, None if column < start + len(pull_down) else "p") for column in outputs], reach="right")

    # control lines in metal 2
    for column, net, label in ((5, "PC_N", names["precharge"]), (13, "OE", names["enable"]), (17, "OE_N", names["enable_n"])):
        row.connect(net, "g", [(column, "g")])
        row.line(column, net, "g", label)
    row.draw()

    # tracks across the tap column and through the cell
    tracks = rows.tracks
    sketch.box("met1", 0.0, tracks[track][0], tap_width, tracks[track][1])
    sketch.label("met1", bitline, 0.17, row.y(track))
    sketch.label("met1", output, round(width - 0.17, 4), row.y(track))
    _edge_track(sketch, names["through"], tracks[other], 0.0, width, 0.17)
    if port == "A":
        _edge_track(sketch, "WBL", tracks["wbl"], 0.0, tap_width, 0.17)
        _edge_track(sketch, "WBLB", tracks["wblb"], 0.0, tap_width, 0.17)
    draw_tracks(sketch, plan, width)
    sketch.outline(0.0, 0.0, width, plan.height)
    return sketch.cell
