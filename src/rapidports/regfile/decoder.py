"""Register file wordline decoders"""

from rapidports.layout import tiler
from rapidports.layout.common import LayoutError, Sketch, kit_rules, new_layout, snap_up
from rapidports.layout.logic import Row, frame, label_rails, lane
from rapidports.regfile import ports
from rapidports.regfile.array import TAP_EVERY, WORDLINES
from rapidports.regfile.bitcell import Plan, Size, draw_tap, draw_tracks

# Device sizes (um)
# Every pfet that is off in standby is drawn at 0.18 um. The wordline driver's pfet
# is off whenever its wordline is low.
BUFFER_N = Size(0.42, 0.15)
BUFFER_P = Size(0.42, 0.18)
SELECT_N = Size(0.42, 0.15)
SELECT_P = Size(0.42, 0.18)
GATE_N = Size(0.7, 0.15)
GATE_P = Size(0.42, 0.18)
CLOCK_P = Size(0.8, 0.18)
DRIVER_N = Size(0.7, 0.15)
DRIVER_P = Size(0.8, 0.18)

BITS = 3

# Length of the stubs under the write port's lines, room for the four metal 3 routes that land on them
STUB_LENGTH = 2.8

# Strips from the bottom up, with the odd ones mirrored about their shared rails
STRIPS = ["select_a", "select_b", "gate_b", "gate_a", "gate_w", "driver"]

# Address line tracks of the select strips
ADDRESS_TRACKS = {0: ("a", "b"), 1: ("c", "e"), 2: ("f", "g")}

# First column of each bit's buffer in the address region, apart for the two
# decoders so that the address inputs of decoder B pass those of decoder A in metal 2
BUFFER_COLUMNS = {"A": (0, 6, 12), "B": (2, 8, 14)}

# Metal 2 lanes up a word column, as local columns
LANES = {"SA": 5, "SB": 3, "GW": 3, "GA": 1, "GB": 7}
GATES = {"gate_a": ("GA", "SA", "REN"), "gate_w": ("GW", "SA", "WEN"), "gate_b": ("GB", "SB", "REN")}


def _round(value):
    return round(value, 4)


class Geometry:
    """Where the word columns, taps and strips of a decoder lie, in the array's x."""

    def __init__(self, words, kit="sky130"):
        if not isinstance(words, int) or words < TAP_EVERY or words % TAP_EVERY:
            raise LayoutError(f"a decoder serves a whole number of {TAP_EVERY}-word groups, not {words!r} words")
        self.words = words
        self.kit = kit
        rules = kit_rules(kit)
        self.rules = rules.RULES
        self.plan = Plan(self.rules, rules)
        self.frame = frame(self.plan, self.rules)
        self.site = self.plan.site_width
        self.word_width = self.plan.width
        self.word_sites = round(self.word_width / self.site)
        self.tap_width = _round(2 * self.site)
        self.address_width = _round((ports.WRITE_COLUMNS + 1) * self.site)
        self.groups = words // TAP_EVERY
        self.group_width = _round(TAP_EVERY * self.word_width)
        self.width = _round(self.address_width + self.groups * (self.tap_width + self.group_width))
        self.height = _round(len(STRIPS) * self.plan.height)

        # wordline x inside an unmirrored bitcell, and the write port's control lines
        plan = self.plan
        self.wordline_x = {"RWLA": plan.g[0], "WWL": plan.c[2], "RWLB": plan.g[3]}
        self.write_lines = {net: _round((column + 1) * self.site) for net, column in ports.WRITE_LINES.items()}

    def group_left(self, group):
        return _round(self.address_width + group * (self.tap_width + self.group_width) + self.tap_width)

    def word_left(self, word):
        return _round(self.group_left(word // TAP_EVERY) + (word % TAP_EVERY) * self.word_width)

    def local_x(self, word, x):
        """The x of a point x um in from the word's own edge, which is its right edge when mirrored."""
        left = self.word_left(word)
        return _round(left + x) if word % 2 == 0 else _round(left + self.word_width - x)

    def column_x(self, word, local):
        return self.local_x(word, (local + 1) * self.site)

    def wordline_at(self, word, line):
        """The x where a wordline of a word leaves the decoder, under the array's own."""
        return self.local_x(word, self.wordline_x[line])

    def strip_y(self, strip, y):
        """A y inside strip number strip in the decoder's coordinates."""
        return tiler.stacked_y(strip, self.plan.height, y)

    def lane(self, net):
        return LANES[net]


class Word:
    """One word column inside the row of its group, addressed by the columns of its own unmirrored frame.

    Local columns 0 to last lie inside the word, and the column on its edge is shared
    with the word it mirrors.
    """

    def __init__(self, geometry, rows, word):
        self.index = word
        self.mirrored = word % 2 == 1
        self.row = rows[word // TAP_EVERY]
        self.base = (word % TAP_EVERY) * geometry.word_sites
        self.last = geometry.word_sites - 2

    def col(self, local):
        return self.base + local if not self.mirrored else self.base + self.last - local

    def chain(self, side, local, pattern, size):
        if not self.mirrored:
            self.row.chain(side, self.col(local), pattern, size.w, size.l)
        else:
            self.row.chain(side, self.col(local + len(pattern) - 1), list(reversed(pattern)), size.w, size.l)


def _strip(geometry, layout, name, address=False):
    """A strip cell with its rails, taps and one row for each word group, and the rows."""
    sketch = Sketch(layout, name, geometry.kit)
    plan, rows_frame = geometry.plan, geometry.frame
    if address:
        left = Row(sketch, 0.0, ports.WRITE_COLUMNS, rows_frame)
    else:
        left = None
    rows = []
    for group in range(geometry.groups):
        draw_tap(sketch, plan, _round(geometry.group_left(group) - geometry.tap_width))
        count = TAP_EVERY * geometry.word_sites - 1
        rows.append(Row(sketch, geometry.group_left(group), count, rows_frame))
    return sketch, left, rows


def _finish(sketch, geometry, left, rows):
    for row in ([left] if left else []) + rows:
        row.draw()
    draw_tracks(sketch, geometry.plan, geometry.width)
    sketch.outline(0.0, 0.0, geometry.width, geometry.plan.height)
    return sketch.cell


def _line(sketch, geometry, net, track, low, high):
    """Metal 1 along a track across taps and rows, from x low to x high."""
    y1, y2 = geometry.frame.tracks[track]
    sketch.box("met1", _round(low), y1, _round(high), y2)


def _line_end(geometry):
    return geometry.rules["ct.1"] / 2 + geometry.rules["m1.5"]


def select_strip(geometry, layout, decoder):
    """Address buffers in the region under the write port, and one NOR3 for each word."""
    prefix = f"AD{decoder}"
    sketch, left, rows = _strip(geometry, layout, f"rf_decoder_{geometry.words}_select_{decoder.lower()}", address=True)
    lines = {}

    # true and complement buffers for each address bit
    for bit, base in enumerate(BUFFER_COLUMNS[decoder]):
        true, complement = f"{decoder}{bit}", f"{decoder}{bit}_N"
        true_track, complement_track = ADDRESS_TRACKS[bit]
        pin = f"{prefix}[{bit}]"
        left.chain("n", base, [complement, pin, "VSS", complement, true], BUFFER_N.w, BUFFER_N.l)
        left.chain("p", base, [complement, pin, "VDD", complement, true], BUFFER_P.w, BUFFER_P.l)
        left.head(base + 1, "wbl")
        left.head(base + 3, "wblb")
        left.tie(base)
        left.tie(base + 4)
        left.supply(base + 2, "n")
        left.supply(base + 2, "p")
        left.connect(pin, "wbl", [(base + 1, "g")])
        left.via(pin, "wbl", column=base + 1)
        left.connect(complement, complement_track, [(base, "n"), (base + 3, "g")])
        left.connect(true, true_track, [(base + 4, "n")])
        lines[true] = [true_track, left.x(base + 4)]
        lines[complement] = [complement_track, left.x(base)]

    # one NOR3 of the address lines for each word, high when its address is applied
    for index in range(geometry.words):
        word = Word(geometry, rows, index)
        select = f"S{decoder}{index}"
        inputs = [f"{decoder}{bit}" + ("_N" if index >> bit & 1 else "") for bit in range(BITS)]
        word.chain("n", 0, [select, inputs[0], "VSS", inputs[1], select, inputs[2], "VSS"], SELECT_N)
        word.chain("p", 0, ["VDD", inputs[0], None, inputs[1], None, inputs[2], select], SELECT_P)
        row = word.row
        for bit, local in enumerate((1, 3, 5)):
            row.head(word.col(local), "wblb")
            track = lines[inputs[bit]][0]
            row.connect(inputs[bit], track, [(word.col(local), "g")])
            lines[inputs[bit]].append(row.x(word.col(local)))
        row.connect(select, "wbl", [(word.col(0), "n"), (word.col(4), "n"), (word.col(6), "p")])
        row.via(select, "wbl", column=word.col(geometry.lane(f"S{decoder}")))
        row.supply(word.col(2), "n")
        row.supply(word.col(6), "n")
        row.supply(word.col(0), "p")

    # address lines from their buffer to the last gate they reach
    end = _line_end(geometry)
    for net, (track, *xs) in lines.items():
        _line(sketch, geometry, net, track, min(xs) - end, max(xs) + end)
    return _finish(sketch, geometry, left, rows)


def gate_strip(geometry, layout, kind):
    """One NAND3 for each word of its select line, its enable and the buffered clk2.

    The clk2 nfet sits next to the output, so that clk2 falling pulls the driver's
    input up through one device whatever the address does, and that pfet is the widest.
    """
    output, select, enable = GATES[kind]
    sketch, _, rows = _strip(geometry, layout, f"rf_decoder_{geometry.words}_{kind}")
    clock_xs, enable_xs = [], []
    for index in range(geometry.words):
        word = Word(geometry, rows, index)
        row = word.row
        gate, chosen = f"{output}{index}", f"{select}{index}"
        word.chain("n", 0, [gate, "CLK2B", None, enable, None, chosen, "VSS"], GATE_N)
        word.chain("p", 0, [gate, ("CLK2B", CLOCK_P.w, CLOCK_P.l), "VDD", enable, gate, chosen, "VDD"], GATE_P)
        row.head(word.col(1), "e")
        row.head(word.col(3), "e")
        row.head(word.col(5), "c")
        row.connect("CLK2B", "g", [(word.col(1), "g")])
        row.connect(enable, "f", [(word.col(3), "g")])
        clock_xs.append(row.x(word.col(1)))
        enable_xs.append(row.x(word.col(3)))

        # select input from its lane, which may land beside the gate
        landing = word.col(geometry.lane(select))
        row.connect(chosen, "c", [(word.col(5), "g")], reach=row.x(landing))
        row.via(chosen, "c", column=landing)

        # output to its lane
        row.tie(word.col(0))
        landing = word.col(geometry.lane(output))
        row.connect(gate, "wbl", [(word.col(0), "n"), (word.col(4), "p")], reach=row.x(landing))
        row.via(gate, "wbl", column=landing)
        row.supply(word.col(6), "n")
        row.supply(word.col(2), "p")
        row.supply(word.col(6), "p")

    # clock and enable lines run out to the right edge, where the control cell drives them
    end = _line_end(geometry)
    _line(sketch, geometry, "CLK2B", "g", min(clock_xs) - end, geometry.width)
    _line(sketch, geometry, enable, "f", min(enable_xs) - end, geometry.width)
    return _finish(sketch, geometry, None, rows)


# Wordline and gate of each driver of a word, by its local output column
DRIVERS = {0: ("RWLA", "GA"), 4: ("WWL", "GW"), 6: ("RWLB", "GB")}


def driver_strip(geometry, layout):
    """Three wordline drivers for each word, inverters that share their supply contacts.

    The strip is placed mirrored, so its inputs land on track g at its lower side and
    the wordlines leave from track b up through its upper edge.
    """
    sketch, _, rows = _strip(geometry, layout, f"rf_decoder_{geometry.words}_driver")
    inputs = {0: 1, 4: 3, 6: 7}
    for index in range(geometry.words):
        word = Word(geometry, rows, index)
        row = word.row
        nets = {local: (f"{line}[{index}]", f"{gate}{index}") for local, (line, gate) in DRIVERS.items()}
        pattern = lambda rail: [nets[0][0], nets[0][1], rail, nets[4][1], nets[4][0]]
        word.chain("n", 0, pattern("VSS"), DRIVER_N)
        word.chain("p", 0, pattern("VDD"), DRIVER_P)
        row.supply(word.col(2), "n")
        row.supply(word.col(2), "p")

        # the third inverters of a word pair share the contact on their common edge
        if index % 2 == 0:
            partner = {local: (f"{line}[{index + 1}]", f"{gate}{index + 1}") for local, (line, gate) in DRIVERS.items()}
            start = word.col(6)
            for side, rail, size in (("n", "VSS", DRIVER_N), ("p", "VDD", DRIVER_P)):
                row.chain(side, start, [nets[6][0], nets[6][1], rail, partner[6][1], partner[6][0]], size.w, size.l)
            row.supply(start + 2, "n")
            row.supply(start + 2, "p")

        for local, (line, gate) in nets.items():
            column = word.col(inputs[local])
            row.head(column, "e")
            row.connect(gate, "g", [(column, "g")])
            row.via(gate, "g", column=column)
            row.tie(word.col(local))
            x = geometry.wordline_at(index, line.split("[")[0])
            row.connect(line, "b", [(word.col(local), "n")], reach=x)
            row.via(line, "b", x=x)
    return _finish(sketch, geometry, None, rows)


def decoder_ports(words):
    return [*(f"ADA[{bit}]" for bit in range(BITS)), *(f"ADB[{bit}]" for bit in range(BITS)), "REN", "WEN", "CLK2B",
            *(f"{line}[{word}]" for line in WORDLINES for word in range(words)), *ports.WRITE_LINES, "VDD", "VSS"]


def decoder_cell(words=8, layout=None, kit="sky130"):
    """Decoders A and B with their wordline gates and drivers, one column under each word."""
    geometry = Geometry(words, kit)
    layout = layout or new_layout()
    builders = {"select_a": lambda: select_strip(geometry, layout, "A"),
                "select_b": lambda: select_strip(geometry, layout, "B"),
                "driver": lambda: driver_strip(geometry, layout)}
    cells = [builders.get(kind, lambda kind=kind: gate_strip(geometry, layout, kind))() for kind in STRIPS]
    top = tiler.stack(layout, [(cell, index % 2 == 1) for index, cell in enumerate(cells)], f"rf_decoder_{words}", kit)
    _wire(Sketch(layout, top.name, kit, cell=top), geometry)
    return top


def _wire(sketch, geometry):
    """Metal 2 lanes between the strips, the wordlines out of the top edge, and the port labels."""
    tracks = geometry.frame.tracks
    centre = lambda track: _round((tracks[track][0] + tracks[track][1]) / 2)
    strip = {kind: index for index, kind in enumerate(STRIPS)}
    rules = geometry.rules

    # lanes of every word: select lines up to their gates and gate outputs up to the drivers
    ends = {"SA": [("select_a", "wbl"), ("gate_a", "c"), ("gate_w", "c")],
            "SB": [("select_b", "wbl"), ("gate_b", "c")],
            "GA": [("gate_a", "wbl"), ("driver", "g")],
            "GW": [("gate_w", "wbl"), ("driver", "g")],
            "GB": [("gate_b", "wbl"), ("driver", "g")]}
    for word in range(geometry.words):
        for net, places in ends.items():
            x = geometry.column_x(word, geometry.lane(net))
            ys = [geometry.strip_y(strip[kind], centre(track)) for kind, track in places]
            lane(sketch, x, min(ys), max(ys))

    # wordlines from their drivers' vias through the top edge
    top = geometry.height
    driver = strip["driver"]
    via_y = geometry.strip_y(driver, centre("b"))
    half = rules["via.1a"] / 2 + rules["m2.4"]
    end = rules["via.1a"] / 2 + rules["m2.5"]
    for word in range(geometry.words):
        for line in WORDLINES:
            x = geometry.wordline_at(word, line)
            sketch.box("met2", _round(x - half), _round(via_y - end), _round(x + half), top)
            sketch.label("met2", f"{line}[{word}]", x, _round(top - 0.2))

    # address inputs from the bottom edge up to their buffers
    for decoder, kind in (("A", "select_a"), ("B", "select_b")):
        y = geometry.strip_y(strip[kind], centre("wbl"))
        for bit, base in enumerate(BUFFER_COLUMNS[decoder]):
            x = _round((base + 2) * geometry.site)
            sketch.box("met2", _round(x - half), 0.0, _round(x + half), _round(y + end))
            sketch.label("met2", f"AD{decoder}[{bit}]", x, 0.2)

    # stubs under the write port's control lines
    # The latch clocks and selects come from the control cell through the block's metal 3,
    # which lands on these stubs, so the array's lines meet a partner at the top edge.
    for net, x in geometry.write_lines.items():
        sketch.box("met2", _round(x - half), _round(top - STUB_LENGTH), _round(x + half), top)
        sketch.label("met2", net, x, _round(top - 0.2))

    # clock and enables on the right edge of each gate strip
    x = _round(geometry.width - 0.2)
    for kind, (_, _, enable) in GATES.items():
        sketch.label("met1", "CLK2B", x, geometry.strip_y(strip[kind], centre("g")))
        sketch.label("met1", enable, x, geometry.strip_y(strip[kind], centre("f")))

    # rails, one label on each piece
    label_rails(sketch, geometry.frame, len(STRIPS), snap_up(geometry.width / 2))
