"""CMOS logic rows on the site grid"""

from dataclasses import dataclass, field

import klayout.db as db

from rapidports.layout import mos
from rapidports.layout.common import LayoutError, snap_up
from rapidports.layout.via import cuts

SIDES = ("n", "p")

# Spacing rules that the row checks on its own shapes
SPACING = [("diff", "difftap.3"), ("poly", "poly.2"), ("licon", "licon.2"), ("li", "li.3"), ("mcon", "ct.2"), ("met1", "m1.2"), ("npc", "npc.2")]


def _round(value):
    return round(value, 4)


@dataclass
class Frame:
    """Heights of a logic row that abuts the bitcell, from its plan.

    The n diffusion sits above the ground rail and the p diffusion below the supply rail,
    with gate contacts in the channel between them. Metal 1 tracks keep the bitcell's
    pitch, so wires that leave a cell edge line up with the bitcell's own tracks.
    """

    height: float
    well: float
    tracks: dict
    n_band: tuple
    p_band: tuple
    pitch: float


def frame(plan, rules):
    track = _round(rules["ct.1"] + 2 * rules["m1.4"])
    pitch = _round(track + rules["m1.2"])
    tracks = {"vss": (0.0, plan.rail), "vdd": plan.vdd}
    tracks["a"] = plan.rbla
    tracks["b"] = plan.rblb
    tracks["c"] = (_round(plan.rblb[1] + rules["m1.2"]), _round(plan.rblb[1] + rules["m1.2"] + track))
    tracks["wbl"] = plan.wbl
    tracks["wblb"] = plan.wblb
    for index, name in enumerate(["e", "f", "g"]):
        low = _round(plan.wblb[1] + rules["m1.2"] + index * pitch)
        tracks[name] = (low, _round(low + track))
    if tracks["g"][1] + rules["m1.2"] > plan.vdd[0]:
        raise LayoutError("logic frame: the upper tracks run into the supply rail")

    # Poly ends stay half a poly space inside the cell, so mirrored rows keep poly.2
    edge = _round(rules["poly.2"] / 2 + rules["poly.8"])
    contact = rules["licon.1"]
    n_top = _round(_centre(tracks["c"]) - contact / 2 - rules["licon.14"])
    p_bottom = max(_round(_centre(tracks["e"]) + contact / 2 + rules["licon.9"]), _round(plan.well + rules["difftap.8"]))
    return Frame(plan.height, plan.well, tracks, (edge, n_top), (p_bottom, _round(plan.height - edge)), plan.site_width)


def rail_pad(rules):
    """Height of the rail's pad around a rail contact, from the cell edge."""
    return _round(rules["ct.2"] / 2 + rules["ct.1"] + rules["m1.4"])


def rail_contact(sketch, x, edge, inward):
    """An mcon under a rail, half of ct.2 in from the cell edge, and the y its li1 must reach.

    Rows mirror about their shared rails, so the mcon and its mirror image sit exactly
    ct.2 apart. The rail grows a pad around the mcon to enclose it. inward is +1 at the
    bottom edge and -1 at the top.
    """
    rules = sketch.kit.RULES
    inner = _round(edge + inward * rules["ct.2"] / 2)
    outer = _round(inner + inward * rules["ct.1"])
    half = rules["ct.1"] / 2
    sketch.box("mcon", _round(x - half), inner, _round(x + half), outer)
    pad_x = half + rules["m1.5"]
    sketch.box("met1", _round(x - pad_x), edge, _round(x + pad_x), _round(edge + inward * rail_pad(rules)))
    return inner


def lane(sketch, x, low, high):
    """A metal 2 line at x from one via at y = low to another at y = high, enclosing both."""
    rules = sketch.kit.RULES
    half = rules["via.1a"] / 2 + rules["m2.4"]
    end = rules["via.1a"] / 2 + rules["m2.5"]
    sketch.box("met2", _round(x - half), _round(low - end), _round(x + half), _round(high + end))


def label_rails(sketch, frame, count, x):
    """Label every rail piece of a stack of count rows, mirrored in turn, VSS at the bottom."""
    rail = frame.tracks["vss"][1]
    for index in range(count + 1):
        y = _round(index * frame.height)
        if index == 0:
            y = _round(rail / 2)
        elif index == count:
            y = _round(y - rail / 2)
        sketch.label("met1", "VSS" if index % 2 == 0 else "VDD", x, y)


def _centre(band):
    return _round((band[0] + band[1]) / 2)


@dataclass
class Gate:
    net: str
    length: float
    width: float


@dataclass
class Column:
    contacts: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)
    heads: dict = field(default_factory=dict)
    diffusion: dict = field(default_factory=dict)


def _merge(pieces, space, layer, where, axis):
    """Merge (low, high, net) pieces of one line that sit closer than space, which must share a net."""
    merged = []
    for low, high, net in sorted(pieces):
        if merged and low - merged[-1][1] < space - 1e-9:
            if merged[-1][2] != net:
                raise LayoutError(f"{layer} of {merged[-1][2]} and {net} collide {where} near {axis} = {low} um")
            merged[-1] = (merged[-1][0], max(merged[-1][1], high), net)
        else:
            merged.append((low, high, net))
    return merged


def _joined(column):
    gates = column.gates
    return len(gates) == 2 and gates["n"].net == gates["p"].net


class Row:
    """Devices on a grid of columns one site apart, wired in li1, metal 1 and metal 2.

    Every column is either a diffusion contact, a gate or an uncontacted stretch of
    diffusion, separately for the n and the p row. At one site apart a li1 strip fits in
    every column, so each column carries its own vertical li1. Metal 1 runs along named
    tracks and metal 2 up the columns.
    """

    def __init__(self, sketch, left, count, frame):
        self.sketch = sketch
        self.rules = sketch.kit.RULES
        self.frame = frame
        self.left = left
        self.count = count
        self.columns = [Column() for _ in range(count)]
        self.width = _round((count + 1) * frame.pitch)
        self.segments = []
        self.mcons = set()
        self.bridges = []
        self.li = {}
        self.metal = {}

    def x(self, column):
        if not 0 <= column < self.count:
            raise LayoutError(f"column {column} is outside the row of {self.count}")
        return _round(self.left + (column + 1) * self.frame.pitch)

    def y(self, row):
        return _centre(self.frame.tracks[row])

    # device chains

    def chain(self, side, start, pattern, width, length):
        """Place a diffusion chain from column start: contacts and gates alternate.

        Even entries are contact nets (None for diffusion left without a contact) and odd
        entries are gate nets, or (net, width) or (net, width, length) for a gate of its
        own size. A gate sits one column from its contacts, or as many as its length
        needs to keep licon.11, and the columns it covers hold no contact. The chain
        starts and ends on a contact, whose cuts fit the narrower of its two gates.
        """
        if side not in SIDES:
            raise LayoutError(f"a chain lies in the n or p row, not {side!r}")
        if len(pattern) % 2 == 0 or pattern[0] is None or pattern[-1] is None:
            raise LayoutError(f"a chain starts and ends on a contact: {pattern}")
        band = self.frame.n_band if side == "n" else self.frame.p_band
        kind = "nfet" if side == "n" else "pfet"

        # check every gate and place the columns before the chain is stored
        gates = []
        contacts = [start]
        for offset in range(1, len(pattern), 2):
            gate = pattern[offset]
            net, own, long = (gate + (length,))[:3] if isinstance(gate, tuple) else (gate, width, length)
            if net is None:
                raise LayoutError(f"gate {offset} of {pattern} has no net")
            if own > band[1] - band[0] + 1e-9:
                raise LayoutError(f"{side} width {own} um does not fit the row's {band[1] - band[0]:.3f} um")
            mos.check_size(kind, own, long, 1, self.sketch.kit.NAME)
            if round(long * 1000) % 10:
                raise LayoutError(f"a gate of {long} um is not a whole number of 0.01 um, so it can't be centred on its column")
            span = self.gate_span(long)
            gates.append((contacts[-1] + span, Gate(net, long, own), span))
            contacts.append(contacts[-1] + 2 * span)
        last = contacts[-1]
        for index in range(start, last + 1):
            if side in self.columns[self._index(index)].diffusion:
                raise LayoutError(f"column {index} already holds {side} diffusion")

        # Chains one column apart would draw their diffusion closer than difftap.3
        for index in (start - 1, last + 1):
            if 0 <= index < self.count and side in self.columns[index].diffusion:
                raise LayoutError(f"the {side} chain from column {start} leaves no free column beside column {index}")

        # store the gates and the columns they cover, then the contacts
        for index, gate, span in gates:
            for covered in range(index - span + 1, index + span):
                self.columns[covered].diffusion[side] = gate.width
            self.columns[index].gates[side] = gate
            self.segments.append((side, gate.width, index - span, index + span))
        for position, index in enumerate(contacts):
            column = self.columns[index]
            neighbours = [gates[gate][1].width for gate in (position - 1, position) if 0 <= gate < len(gates)]
            column.diffusion[side] = min(neighbours)
            if pattern[2 * position] is not None:
                column.contacts[side] = pattern[2 * position]

    def gate_span(self, length):
        """Columns from a gate of this length to its contacts, which keep licon.11."""
        reach = length / 2 + self.rules["licon.11"] + self.rules["licon.1"] / 2
        return max(1, int(-(-round(reach * 1000) // round(self.frame.pitch * 1000))))

    def _index(self, column):
        self.x(column)
        return column

    def head(self, column, row, side=None):
        """Put the contact of the gate in a column on a track; side picks one of a split gate."""
        entry = self.columns[self._index(column)]
        if not entry.gates:
            raise LayoutError(f"column {column} holds no gate")
        if _joined(entry):
            if side is not None:
                raise LayoutError(f"the gate in column {column} joins both rows, so it has one contact")
            self._check_head(column, row, list(SIDES))
            entry.heads["g"] = row
            return
        if side is None and len(entry.gates) == 1:
            side = next(iter(entry.gates))
        if side not in entry.gates:
            raise LayoutError(f"column {column} holds no {side} gate")
        self._check_head(column, row, [side])
        entry.heads[side] = row

    def _check_head(self, column, row, sides):
        """Keep a gate contact off the diffusion of its own column, by licon.14 and licon.9."""
        if row not in self.frame.tracks:
            raise LayoutError(f"there is no track {row!r}")
        y = self.y(row)
        half = self.rules["licon.1"] / 2
        for side in SIDES:
            width = self.columns[column].diffusion.get(side)
            if width is None:
                continue
            low, high = self._diffusion_y(side, width)
            if side == "n" and y - half < high + self.rules["licon.14"] - 1e-9:
                raise LayoutError(f"a gate contact on track {row} sits closer than licon.14 to the n diffusion of column {column}")
            if side == "p" and y + half > low - self.rules["licon.9"] + 1e-9:
                raise LayoutError(f"a gate contact on track {row} sits closer than licon.9 to the p diffusion of column {column}")

    # wiring

    def add_li(self, column, low, high, net):
        self.li.setdefault(column, []).append((_round(low), _round(high), net))

    def add_metal(self, row, low, high, net):
        self.metal.setdefault(row, []).append((_round(low), _round(high), net))

    def contact_span(self, column, side):
        """The li1 strip over the diffusion contacts of a column, as (low, high)."""
        if side not in self.columns[self._index(column)].contacts:
            raise LayoutError(f"column {column} holds no {side} contact")
        width = self.columns[column].diffusion[side]
        low, high = self._diffusion_y(side, width)
        cut_low, cut_high = self._cut_rows(low, high)
        enclosure = self.rules["li.5"]
        return _round(cut_low - enclosure), _round(cut_high + enclosure)

    def _diffusion_y(self, side, width):
        if side == "n":
            low = self.frame.n_band[0]
            return low, _round(low + width)
        high = self.frame.p_band[1]
        return _round(high - width), high

    def _cut_rows(self, low, high):
        contact = self.rules["licon.1"]
        space = self.rules["licon.2"]
        inner = self.rules["licon.5a"]
        count = max(1, int((high - low - 2 * inner - contact + 1e-9) // (contact + space)) + 1)
        span = count * contact + (count - 1) * space
        bottom = snap_up((low + high - span) / 2)
        return bottom, _round(bottom + span)

    def head_span(self, column, side):
        y = self.y(self.columns[column].heads[side])
        half = self.rules["licon.1"] / 2 + self.rules["li.5"]
        return _round(y - half), _round(y + half)

    def terminal_span(self, column, kind):
        """li1 already owned by a terminal: "n" or "p" contact, or "g", "gn" or "gp" gate head."""
        if kind in SIDES:
            return self.contact_span(column, kind)
        heads = self.columns[self._index(column)].heads
        key = "g" if kind == "g" and "g" in heads else (kind[1:] or next(iter(heads), None))
        if key not in heads:
            raise LayoutError(f"column {column} has no gate contact for {kind!r}")
        return self.head_span(column, key)

    def _terminal_net(self, column, kind):
        entry = self.columns[self._index(column)]
        if kind in SIDES:
            if kind not in entry.contacts:
                raise LayoutError(f"column {column} holds no {kind} contact")
            return entry.contacts[kind]
        side = kind[1:] or next(iter(entry.gates), None)
        if side not in entry.gates:
            raise LayoutError(f"column {column} holds no gate for {kind!r}")
        return entry.gates[side].net

    def connect(self, net, row, terminals, reach=None):
        """Join terminals on a metal 1 track, with li1 from each terminal to the track.

        terminals are (column, kind) pairs, kind as in terminal_span, or (column, None) for
        a column whose li1 the caller draws. reach extends the track to "left" or "right"
        (the row's edge) or to an x in um.
        """
        y = self.y(row)
        half = self.rules["ct.1"] / 2
        xs = []
        for column, kind in terminals:
            if kind is not None:
                owner = self._terminal_net(column, kind)
                if owner != net:
                    raise LayoutError(f"terminal {kind} of column {column} belongs to {owner}, not {net}")
                low, high = self.terminal_span(column, kind)
                self.add_li(column, min(low, y - half), max(high, y + half), net)
            else:
                self.add_li(column, y - half, y + half, net)
            self.mcon(column, row)
            xs.append(self.x(column))
        self.span(net, row, min(xs), max(xs), reach)

    def span(self, net, row, x_low, x_high, reach=None):
        """Draw metal 1 on a track between two column x positions, optionally to an edge."""
        end = self.rules["ct.1"] / 2 + self.rules["m1.5"]
        low, high = _round(x_low - end), _round(x_high + end)
        if reach == "left":
            low = self.left
        elif reach == "right":
            high = _round(self.left + self.width)
        elif isinstance(reach, (int, float)):
            low, high = min(low, reach), max(high, reach)
        self.add_metal(row, low, high, net)

    def tie(self, column):
        """Join the n and p contacts of a column, which must carry one net, in li1."""
        contacts = self.columns[self._index(column)].contacts
        if set(contacts) != set(SIDES) or contacts["n"] != contacts["p"]:
            raise LayoutError(f"column {column} has no n and p contact of one net to tie")
        self.add_li(column, self.contact_span(column, "n")[0], self.contact_span(column, "p")[1], contacts["n"])

    def jumper(self, column, low_row, high_row, net):
        """A vertical li1 strip in a column between two tracks, with mcon on both."""
        half = self.rules["ct.1"] / 2
        self.add_li(column, self.y(low_row) - half, self.y(high_row) + half, net)
        self.mcon(column, low_row)
        self.mcon(column, high_row)

    def bridge(self, column, low, high, net):
        """Join the li1 of a column to that of the next column with a horizontal strip.

        Two columns one site apart can't share a metal 1 track, because their mcons would
        sit closer than ct.2.
        """
        self.add_li(column, low, high, net)
        self.add_li(column + 1, low, high, net)
        self.bridges.append((column, _round(low), _round(high)))

    def mcon(self, column, row):
        if (column - 1, row) in self.mcons or (column + 1, row) in self.mcons:
            raise LayoutError(f"mcon in column {column} on track {row} sits one site from another, closer than ct.2")
        self.mcons.add((column, row))
        x, y = self.x(column), self.y(row)
        half = self.rules["ct.1"] / 2
        self.sketch.box("mcon", _round(x - half), _round(y - half), _round(x + half), _round(y + half))

    def supply(self, column, side):
        """Tie a contact column to its rail, ground below the n row and supply above the p row."""
        net = self.columns[self._index(column)].contacts.get(side)
        if net is None:
            raise LayoutError(f"column {column} holds no {side} contact")
        low, high = self.contact_span(column, side)
        if side == "n":
            self.add_li(column, rail_contact(self.sketch, self.x(column), 0.0, 1), high, net)
        else:
            self.add_li(column, low, rail_contact(self.sketch, self.x(column), self.frame.height, -1), net)

    def line(self, column, net, row, label=None):
        """A metal 2 line up the whole cell in a column, with a via onto metal 1 at a track."""
        x = self.via(net, row, column=column)
        half = self.rules["via.1a"] / 2 + self.rules["m2.4"]
        self.sketch.box("met2", _round(x - half), 0.0, _round(x + half), self.frame.height)
        self.sketch.label("met2", label or net, x, snap_up(self.frame.height / 2))

    def via(self, net, row, column=None, x=None):
        """A via from a track up to metal 2, at a column or at any x in um, and its x.

        The metal 1 pad that encloses the via is taller than a track, so the tracks on
        either side must stay clear beside it. The caller draws the metal 2.
        """
        rules = self.rules
        if (column is None) == (x is None):
            raise LayoutError("a via sits at a column or at an x, not both or neither")
        x = self.x(column) if column is not None else _round(x)
        if not self.left <= x <= self.left + self.width:
            raise LayoutError(f"a via at x = {x} um lies outside the row")
        y = self.y(row)
        via = rules["via.1a"] / 2
        self.sketch.box("via", _round(x - via), _round(y - via), _round(x + via), _round(y + via))

        # widen the metal 1 under the via to its enclosure
        pad_x = via + rules["via.5a"]
        pad_y = via + rules["via.4a"]
        self.add_metal(row, _round(x - pad_x), _round(x + pad_x), net)
        self.sketch.box("met1", _round(x - pad_x), _round(y - pad_y), _round(x + pad_x), _round(y + pad_y))
        return x

    # drawing

    def draw(self):
        self._draw_diffusion()
        self._draw_poly()
        self._check_li()
        self._draw_li()
        self._draw_metal()
        self._check_spacing()

    def _check_spacing(self):
        """Run the spacing rules on what the row drew, so that a crowded row fails where it is built."""
        dbu = self.sketch.layout.dbu
        box = db.Box(round(self.left / dbu), round(-1 / dbu), round((self.left + self.width) / dbu), round((self.frame.height + 1) / dbu))
        for layer, rule in SPACING:
            shapes = self.sketch.region(layer) & db.Region(box)
            found = shapes.space_check(round(self.rules[rule] / dbu))
            if not found.is_empty():
                edge = next(iter(found.each())).first
                raise LayoutError(f"{layer} breaks {rule} near ({edge.p1.x * dbu:.3f}, {edge.p1.y * dbu:.3f}) um")

    def _draw_diffusion(self):
        rules = self.rules
        half = rules["licon.1"] / 2
        end = half + rules["licon.5c"]
        # A wider gate's diffusion stops at the middle of a contact it shares with a narrower
        # one, so its corner keeps poly.4 from the narrower gate's poly.
        for side, width, first, last in self.segments:
            low, high = self._diffusion_y(side, width)
            narrower = {column for other, other_width, start, stop in self.segments
                        if other == side and other_width < width for column in (start, stop)}
            left = self.x(first) if first in narrower else _round(self.x(first) - end)
            right = self.x(last) if last in narrower else _round(self.x(last) + end)
            self.sketch.box("diff", left, low, right, high)
        for index, column in enumerate(self.columns):
            x = self.x(index)
            for side in column.contacts:
                width = column.diffusion[side]
                low, high = self._diffusion_y(side, width)
                cut_low, cut_high = self._cut_rows(low, high)
                cuts(self.sketch, "licon", "licon.1", "licon.2", _round(x - half), cut_low, _round(x + half), cut_high)

        # implants over the whole row, n below the well edge and p above it
        right = _round(self.left + self.width)
        self.sketch.box("nsdm", self.left, 0.0, right, self.frame.well)
        self.sketch.box("psdm", self.left, self.frame.well, right, self.frame.height)
        self.sketch.box("nwell", self.left, self.frame.well, right, self.frame.height)

    def _draw_poly(self):
        rules = self.rules
        overhang = rules["poly.8"]
        contact = rules["licon.1"]
        head_x = contact / 2 + rules["licon.8"]
        head_y = contact / 2 + rules["licon.8a"]
        npc = []
        for index, column in enumerate(self.columns):
            if not column.gates:
                continue
            x = self.x(index)
            gates = column.gates
            joined = _joined(column)
            wanted = ["g"] if joined else list(gates)
            missing = [side for side in wanted if side not in column.heads]
            if missing:
                raise LayoutError(f"gate {gates[next(iter(gates))].net} in column {index} has no contact ({missing[0]})")
            heads = {side: self.y(row) for side, row in column.heads.items()}

            # poly of each side, from its diffusion end to its head or across the channel
            n_bottom = _round(self.frame.n_band[0] - overhang)
            p_top = _round(self.frame.p_band[1] + overhang)
            spans = {}
            if joined:
                spans["n"] = (n_bottom, _round(heads["g"] + head_y))
                spans["p"] = (_round(heads["g"] - head_y), p_top)
            else:
                if "n" in gates:
                    spans["n"] = (n_bottom, _round(heads["n"] + head_y))
                if "p" in gates:
                    spans["p"] = (_round(heads["p"] - head_y), p_top)
                if "n" in spans and "p" in spans and spans["p"][0] - spans["n"][1] < rules["poly.2"] - 1e-9:
                    raise LayoutError(f"split gate heads in column {index} sit closer than poly.2")
            for side, (low, high) in spans.items():
                half = gates[side].length / 2
                self.sketch.box("poly", _round(x - half), low, _round(x + half), high)

            # contacts, with their poly heads
            for side, y in heads.items():
                self.sketch.box("poly", _round(x - head_x), _round(y - head_y), _round(x + head_x), _round(y + head_y))
                self.sketch.box("licon", _round(x - contact / 2), _round(y - contact / 2), _round(x + contact / 2), _round(y + contact / 2))
                net = gates["n" if side == "g" else side].net
                low, high = self.head_span(index, side)
                self.add_li(index, low, high, net)
                enclose = rules["licon.15"]
                npc.append((_round(x - contact / 2 - enclose), _round(y - contact / 2 - enclose),
                            _round(x + contact / 2 + enclose), _round(y + contact / 2 + enclose)))
        self._draw_npc(npc)

    def _draw_npc(self, boxes):
        """Merge npc boxes that sit closer than npc.2 into one."""
        space = round(self.rules["npc.2"] * 1000)
        region = db.Region()
        for x1, y1, x2, y2 in boxes:
            region.insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
        grow = space // 2 + 1
        closed = region.sized(grow).sized(-grow).merged() | region
        for polygon in closed.merged().each():
            self.sketch.cell.shapes(self.sketch.layer("npc")).insert(polygon)

    def _check_li(self):
        for column, pieces in self.li.items():
            self.li[column] = _merge(pieces, self.rules["li.3"], "li1", f"in column {column}", "y")

    def _draw_li(self):
        half = self.rules["li.1"] / 2
        for column, pieces in self.li.items():
            x = self.x(column)
            for low, high, _ in pieces:
                if high - low < self.rules["li.1"]:
                    middle = (low + high) / 2
                    low, high = middle - half, middle + half
                self.sketch.box("li", _round(x - half), _round(low), _round(x + half), _round(high))
        for column, low, high in self.bridges:
            self.sketch.box("li", self.x(column), low, self.x(column + 1), high)

    def _draw_metal(self):
        for row, pieces in self.metal.items():
            merged = _merge(pieces, self.rules["m1.2"], "metal 1", f"on track {row}", "x")
            y1, y2 = self.frame.tracks[row]
            for low, high, _ in merged:
                self.sketch.box("met1", low, y1, high, y2)
