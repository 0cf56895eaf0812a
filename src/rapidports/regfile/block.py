"""Register file block"""

import klayout.db as db

from rapidports.layout import tiler
from rapidports.layout.common import LayoutError, Sketch, boundary_box, kit_rules, labels, new_layout, snap_up
from rapidports.layout.guard import draw_ring, ring_width
from rapidports.layout.via import cuts, draw_stack
from rapidports.regfile import array, bitcell, control, decoder

# Margins around the core (um), for the n+ strips, the p+ ring, the supply straps and the pins
MARGIN_SIDE = 6.5
MARGIN_BOTTOM = 3.0
MARGIN_TOP = 2.0

# Well extension beyond the core edge that holds each n+ strip
WELL_REACH = 1.0

# Gap from the core's bottom and top edges to the ring, where the core's own tap implant
# reaches the edge, so the ring's implant keeps psdm.1 from it
RING_GAP = 0.6

# Space from the core edge to an n+ strip's tap, past the taps of the core's end columns,
# and the reach of its implant above and below its well, to meet the core's own
STRIP_SPACE = 0.15
STRIP_IMPLANT = 0.4

# Supply straps in metal 3 beside each side of the ring, VDD nearer the ring
STRAP_WIDTH = 0.8
STRAP_SPACE = 0.4

# Data pins: via stacks beyond the outer strap, and the width of the metal 3 pin
PIN_REACH = 0.8
PIN_WIDTH = 0.34

# QB's track lies beside QA's, so its via stack sits farther out and it passes QA's via pad in li1
QB_OFFSET = 1.2

# Distance between the QA and QB pins of one slice, centred on the slice
OUTPUT_SPLIT = 0.9

# Metal 3 routes from the control cell's latch clocks and selects to the write port's lines,
# as (control output, stub of the decoder), from the lowest
ROUTES = [("LAT", "LAT"), ("LAT_N", "LAT_N"), ("SEL_N", "RFS_N"), ("SEL", "RFS")]
ROUTE_LOW = 0.4
ROUTE_PITCH = 0.65
ROUTE_WIDTH = 0.34

# Depth below the ring at which the bottom inputs change to metal 3 pins
BOTTOM_PIN = 0.6

CONTROL_INPUTS = ["RFS", "RFEN", "RW", "CLK1", "CLK2"]


def _round(value):
    return round(value, 4)


def block_ports(words=8, bits=8):
    bus = lambda name, count: [f"{name}[{index}]" for index in range(count)]
    return [*bus("MD", bits), *bus("Y", bits), "RFS", "RFEN", "RW", *bus("ADA", 3), *bus("ADB", 3), "CLK1", "CLK2",
            *bus("QA", bits), *bus("QB", bits), "VDD", "VSS"]


def directions(words=8, bits=8):
    """The LEF direction of each port of the block: the read buses are three-state outputs."""
    found = {}
    for port in block_ports(words, bits):
        name = port.split("[")[0]
        found[port] = "OUTPUT TRISTATE" if name in ("QA", "QB") else "INOUT" if name in ("VDD", "VSS") else "INPUT"
    return found


def _places(cell, name, kit="sky130"):
    """Where a cell labels one name itself, as [(metal, x, y)] in um."""
    metals = {layer: metal for metal, layer in kit_rules(kit).LABELS.items()}
    found = [(metals[layer], point.x / 1000, point.y / 1000) for text, layer, point in labels(cell) if text == name]
    if not found:
        raise LayoutError(f"{cell.name} has no label {name}")
    return found


def core_cell(words=8, bits=8, layout=None, kit="sky130"):
    """The array with the decoder and the control cell side by side under it, checked for abutment."""
    layout = layout or new_layout()
    slices = array.array_cell(words, bits, layout, kit)
    lower = decoder.decoder_cell(words, layout, kit)
    beside = control.control_cell(layout, kit)
    site, _ = bitcell.site_size(kit)
    periphery = tiler.row(layout, [(lower, False), (beside, False)], f"rf_periphery_{words}", site, kit)
    core = tiler.stack(layout, [(periphery, False), (slices, False)], f"rf_core_{words}x{bits}", kit)
    return core, {"array": slices, "decoder": lower, "control": beside, "periphery": periphery}


class Block:
    """The block's cell while it is drawn, with the core placed at the margins' corner."""

    def __init__(self, words, bits, layout, kit):
        self.core, self.cells = core_cell(words, bits, layout, kit)
        self.sketch = Sketch(layout, f"rf_{words}x{bits}", kit)
        self.rules = self.sketch.kit.RULES
        self.plan = bitcell.Plan(self.rules, self.sketch.kit)
        self.bits = bits
        box = boundary_box(self.core)
        self.left, self.bottom = MARGIN_SIDE, MARGIN_BOTTOM
        self.right = _round(self.left + box.width() / 1000)
        self.top = _round(self.bottom + box.height() / 1000)
        self.array_y = _round(self.bottom + boundary_box(self.cells["periphery"]).height() / 1000)
        self.control_x = _round(self.left + boundary_box(self.cells["decoder"]).width() / 1000)
        self.outline = (0.0, 0.0, _round(self.right + MARGIN_SIDE), _round(self.top + MARGIN_TOP))
        self.sketch.place(self.core, self.left, self.bottom)

        # rails from the bottom up, VSS at the bottom edge and then alternating, each as (net, y, (low, high))
        height, rail = self.plan.height, self.plan.rail
        count = round((self.top - self.bottom) / height)
        self.rails = []
        for index in range(count + 1):
            y = _round(self.bottom + index * height)
            extent = (_round(y - rail) if index else y, _round(y + rail) if index < count else y)
            self.rails.append(("VSS" if index % 2 == 0 else "VDD", y, extent))

    def box(self, layer, x1, y1, x2, y2):
        return self.sketch.box(layer, _round(min(x1, x2)), _round(min(y1, y2)), _round(max(x1, x2)), _round(max(y1, y2)))

    def stack(self, bottom, top, x, y, along="x"):
        """A via stack whose cuts are centred on (x, y)."""
        half = self.rules["via2.1a"] / 2 if top == "met3" else self.rules["via.1a"] / 2
        return draw_stack(self.sketch, bottom, top, _round(x - half), _round(y - half), _round(x + half), _round(y + half), along=along)

    def mcon(self, x, y):
        half = self.rules["ct.1"] / 2
        self.box("mcon", x - half, y - half, x + half, y + half)

    # n+ strips

    def strips(self):
        """An n+ tap strip, tied to its VDD rail, in a well extension beyond every core well that meets a side edge."""
        rules = self.rules
        layout = self.core.layout()
        wells = db.Region(self.core.begin_shapes_rec(layout.find_layer(*self.sketch.kit.LAYERS["nwell"]))).merged()
        core_box = boundary_box(self.core)
        implant = rules["nsd.5a"]
        enclose = rules["difftap.10"]
        half = rules["licon.1"] / 2
        count = 0
        for side in ("left", "right"):
            sign = -1 if side == "left" else 1
            edge = core_box.left if side == "left" else core_box.right
            probe = db.Box(edge - 1, core_box.bottom, edge + 1, core_box.top)
            for piece in (wells & db.Region(probe)).merged().each():
                box = piece.bbox()
                low, high = _round(self.bottom + box.bottom / 1000), _round(self.bottom + box.top / 1000)
                count += 1
                inner = self.left if side == "left" else self.right
                outer = _round(inner + sign * WELL_REACH)
                self.box("nwell", outer, low, inner, high)

                # tap inside the extension, with its implant reaching the core's own
                far = _round(outer - sign * enclose)
                near = _round(inner + sign * STRIP_SPACE)
                x1, x2 = sorted((far, near))
                y1, y2 = _round(low + enclose), _round(high - enclose)
                self.box("tap", x1, y1, x2, y2)
                self.box("nsdm", far + sign * implant, low - STRIP_IMPLANT, inner, high + STRIP_IMPLANT)
                # contacts along the inner side of the tap, and the mcon to the rail beside them
                # Magic cuts a tap contact that an mcon stands on, so the two keep apart.
                contact_x = _round(near + sign * (rules["licon.7"] + half))
                mcon_x = _round(far - sign * (rules["licon.7"] + half))
                _, cut_low, _, cut_high = cuts(self.sketch, "licon", "licon.1", "licon.2", _round(contact_x - half),
                                                _round(y1 + rules["licon.7"]), _round(contact_x + half), _round(y2 - rules["licon.7"]))
                rail = [y for net, y, _ in self.rails if net == "VDD" and low <= y <= high]
                if not rail:
                    raise LayoutError(f"no VDD rail crosses the well from y = {low} to {high} um")
                y = rail[0]
                low_x, high_x = sorted((contact_x, mcon_x))
                self.box("li", low_x - half, min(cut_low, y - half) - rules["li.5"], high_x + half, max(cut_high, y + half) + rules["li.5"])
                self.mcon(mcon_x, y)
        if not count:
            raise LayoutError("no well of the core meets a side edge")
        return count

    # p+ ring

    def ring(self):
        """The p+ ring around the core and its n+ strips, tied to every VSS rail on both sides."""
        rules = self.rules
        space = rules["difftap.11"]
        self.ring_inner = (_round(self.left - WELL_REACH - space), _round(self.bottom - RING_GAP),
                           _round(self.right + WELL_REACH + space), _round(self.top + RING_GAP))
        self.ring_outer = draw_ring(self.sketch, "p", *self.ring_inner, strap=False, label=False)
        middle = ring_width(self.sketch.kit) / 2
        for net, y, (low, high) in self.rails:
            if net == "VSS":
                y = _round((low + high) / 2)
                self.mcon(_round(self.ring_inner[0] - middle), y)
                self.mcon(_round(self.ring_inner[2] + middle), y)

    # supply straps

    def straps(self):
        """VDD and VSS straps in metal 3 beside the ring on both sides, every rail brought out to its own.

        The two straps on the left run up to the top edge, where each is the block's one pin.
        """
        rules = self.rules
        low = min(y for _, y, _ in self.rails) - 0.5
        high = max(y for _, y, _ in self.rails) + 0.5
        self.strap_x = {}
        for side in ("left", "right"):
            sign = -1 if side == "left" else 1
            start = self.ring_outer[0] if side == "left" else self.ring_outer[2]
            edge = self.left if side == "left" else self.right
            for order, net in enumerate(("VDD", "VSS")):
                near = _round(start + sign * (STRAP_SPACE + order * (STRAP_WIDTH + STRAP_SPACE)))
                far = _round(near + sign * STRAP_WIDTH)
                middle = _round((near + far) / 2)
                self.strap_x[(side, net)] = middle
                top = self.outline[3] if side == "left" else high
                self.box("met3", near, low, far, top)
                if side == "left":
                    self.sketch.label("met3", net, middle, _round(self.outline[3] - 0.2))
                for rail_net, _, (rail_low, rail_high) in self.rails:
                    if rail_net == net:
                        self.box("met1", edge, rail_low, middle, rail_high)
                        self.stack("met1", "met3", middle, _round((rail_low + rail_high) / 2))

    # data pins

    def data_pins(self):
        """Each slice's data inputs out to the left edge and its outputs to the right edge, in metal 3.

        QA and QB leave on neighbouring tracks, closer than two metal 3 pins may run, so each
        jogs to a pin of its own a little either side of the middle of its slice.
        """
        rules = self.rules
        half = (rules["ct.1"] + 2 * rules["m1.4"]) / 2
        slices = self.cells["array"]
        height = self.plan.height
        for bit in range(self.bits):
            band = _round(self.array_y + bit * height)
            middle = snap_up(band + height / 2)
            tracks = {name: _round(self.array_y + _places(slices, f"{name}[{bit}]")[0][2]) for name in ("MD", "Y", "QA", "QB")}

            # QB takes the pin on its own side of the middle, which keeps the two jogs apart
            lower, upper = _round(middle - OUTPUT_SPLIT / 2), _round(middle + OUTPUT_SPLIT / 2)
            qb_low = abs(lower - tracks["QB"]) < abs(upper - tracks["QB"])
            pins = {"MD": tracks["MD"], "Y": tracks["Y"], "QB": lower if qb_low else upper, "QA": upper if qb_low else lower}
            for name, side in (("MD", "left"), ("Y", "left"), ("QA", "right"), ("QB", "right")):
                net = f"{name}[{bit}]"
                y, pin_y = tracks[name], pins[name]
                sign = -1 if side == "left" else 1
                edge = self.left if side == "left" else self.right
                outer = _round(self.strap_x[(side, "VSS")] + sign * (STRAP_WIDTH / 2 + PIN_REACH))
                stack_x = _round(outer + (sign * QB_OFFSET if name == "QB" else 0))
                if name == "QB":
                    self._pass_in_li(edge, stack_x, y, outer)
                else:
                    self.box("met1", edge, y - half, stack_x, y + half)
                self.stack("met1", "met3", stack_x, y, along="y")
                pin_end = 0.0 if side == "left" else self.outline[2]
                reach = 1 if pin_y > y else -1
                self.box("met3", stack_x - PIN_WIDTH / 2, y, stack_x + PIN_WIDTH / 2, pin_y + reach * PIN_WIDTH / 2)
                self.box("met3", stack_x - sign * PIN_WIDTH / 2, pin_y - PIN_WIDTH / 2, pin_end, pin_y + PIN_WIDTH / 2)
                self.sketch.label("met3", net, _round(pin_end - sign * 0.2), pin_y)

    def _pass_in_li(self, edge, stack_x, y, beside):
        """Metal 1 from the edge to the stack, dropping to li1 where it passes a via pad at x = beside."""
        rules = self.rules
        half = (rules["ct.1"] + 2 * rules["m1.4"]) / 2
        pad = rules["ct.1"] / 2 + rules["m1.5"]
        li = rules["ct.1"] / 2 + rules["li.5"]
        clear = rules["via.1a"] / 2 + rules["via.5a"] + rules["m1.2"] + pad
        outward = 1 if stack_x > edge else -1
        before, after = _round(beside - outward * clear), _round(beside + outward * clear)
        self.box("met1", edge, y - half, before + outward * pad, y + half)
        self.box("met1", after - outward * pad, y - half, stack_x, y + half)
        self.box("li", before - outward * li, y - rules["li.1"] / 2, after + outward * li, y + rules["li.1"] / 2)
        self.mcon(before, y)
        self.mcon(after, y)

    # bottom pins

    def bottom_pins(self):
        """The addresses and the control inputs from their metal 2 lines down to metal 3 pins on the bottom edge."""
        rules = self.rules
        line = rules["via.1a"] / 2 + rules["m2.4"]
        y = _round(self.ring_outer[1] - BOTTOM_PIN)
        inputs = [(self.cells["decoder"], self.left, f"AD{port}[{bit}]") for port in "AB" for bit in range(decoder.BITS)]
        inputs += [(self.cells["control"], self.control_x, name) for name in CONTROL_INPUTS]
        for cell, offset, net in inputs:
            (_, x, _), = [place for place in _places(cell, net) if place[0] == "met2"]
            x = _round(offset + x)
            self.box("met2", x - line, y, x + line, self.bottom)
            self.stack("met2", "met3", x, y, along="y")
            self.box("met3", x - PIN_WIDTH / 2, 0.0, x + PIN_WIDTH / 2, y)
            self.sketch.label("met3", net, x, 0.2)

    # latch clock and select routes

    def routes(self):
        """The control cell's latch clocks and selects in metal 3 to the stubs under the write port's lines."""
        lower, beside = self.cells["decoder"], self.cells["control"]
        stub_top = self.array_y
        for order, (source, target) in enumerate(ROUTES):
            y = _round(stub_top - decoder.STUB_LENGTH + ROUTE_LOW + order * ROUTE_PITCH)
            (_, start, _), = [place for place in _places(beside, source) if place[0] == "met2"]
            (_, end, _), = [place for place in _places(lower, target) if place[0] == "met2"]
            start, end = _round(self.control_x + start), _round(self.left + end)
            for x in (start, end):
                self.via2(x, y)
            self.box("met3", end - ROUTE_WIDTH / 2, y - ROUTE_WIDTH / 2, start + ROUTE_WIDTH / 2, y + ROUTE_WIDTH / 2)

    def via2(self, x, y):
        """A via2 onto a metal 2 line that runs along y, with its metal 2 pad; the metal 3 is the caller's."""
        rules = self.rules
        half = rules["via2.1a"] / 2
        self.box("via2", x - half, y - half, x + half, y + half)
        across, along = half + rules["via2.4"], half + rules["via2.5"]
        self.box("met2", x - across, y - along, x + across, y + along)


def block_cell(words=8, bits=8, layout=None, kit="sky130"):
    """The whole register file: the core, its n+ strips and p+ ring, supply straps and metal 3 pins."""
    layout = layout or new_layout()
    block = Block(words, bits, layout, kit)
    block.strips()
    block.ring()
    block.straps()
    block.data_pins()
    block.bottom_pins()
    block.routes()
    block.sketch.outline(*block.outline)
    return block.sketch.cell
