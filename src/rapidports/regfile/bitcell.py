"""Register file bitcell and tap column"""

from dataclasses import dataclass

from rapidports.layout.common import Sketch, kit_rules, new_layout, snap_up
from rapidports.layout.logic import rail_contact, rail_pad


@dataclass(frozen=True)
class Size:
    w: float
    l: float


# Device sizes (um)
LATCH_N = Size(0.42, 0.15)
LATCH_P = Size(0.42, 0.18)
ACCESS_N = Size(0.42, 0.15)
READ_N = Size(0.84, 0.15)

# Height kept for the read stacks, which the rows above are placed from
# A narrower read stack then changes no other part of the cell.
READ_ROOM = 0.84

PORTS = ["WBL", "WBLB", "RBLA", "RBLB", "WWL", "RWLA", "RWLB", "VDD", "VSS"]
TAP_PORTS = ["WBL", "WBLB", "RBLA", "RBLB", "VDD", "VSS"]
SITE = "rf_site"
BITLINES = ("RBLA", "RBLB", "WBL", "WBLB")


def _round(value):
    return round(value, 4)


class Plan:
    """Coordinates of the bitcell, worked out from the rules and the device sizes.

    Three diffusion strips run along x: the read strip (both read stacks) at the bottom,
    the core n strip (access and pull-down devices) above it and the p strip (pull-ups)
    at the top. Gates run along y in four columns, with diffusion contacts between them.
    """

    def __init__(self, rules, kit):
        self.rules = rules
        self.kit = kit
        r = rules
        contact = r["licon.1"]
        self.contact = contact
        li_pitch = r["li.1"] + r["li.3"]
        half_diff = r["difftap.3"] / 2

        # columns (x): contacts c0..c4 and gates g1..g4
        c0 = _round(half_diff + r["licon.5c"] + contact / 2)
        g1 = _round(c0 + li_pitch)
        c1 = _round(g1 + li_pitch)
        g2 = _round(c1 + li_pitch)
        inner = max(LATCH_N.l, LATCH_P.l, READ_N.l) / 2 + r["licon.11"] + contact / 2
        c2 = _round(g2 + snap_up(inner))
        g3 = _round(c2 + snap_up(inner))
        c3 = _round(g3 + li_pitch)
        g4 = _round(c3 + li_pitch)
        c4 = _round(g4 + li_pitch)
        width = c4 + c0
        self.site_width = _round(li_pitch)
        self.width = _round(-(-width // self.site_width) * self.site_width)
        shift = snap_up((self.width - width) / 2)
        self.c = [_round(x + shift) for x in (c0, c1, c2, c3, c4)]
        self.g = [_round(x + shift) for x in (g1, g2, g3, g4)]

        # metal 1 rows and strips (y), from the VSS rail up
        track = r["ct.1"] + 2 * r["m1.4"]
        space = r["m1.2"]
        edge = _round(r["poly.8"] + r["poly.2"] / 2)
        self.rail = track
        if READ_N.w > READ_ROOM + 1e-9:
            raise ValueError(f"bitcell plan: a read stack of {READ_N.w} um is wider than its {READ_ROOM} um room")
        self.read = (edge, _round(edge + READ_N.w))
        room = _round(edge + READ_ROOM)
        pad = rail_pad(r)
        self.rbla = (_round(pad + space), _round(pad + space + track))
        self.rblb = (_round(self.rbla[1] + space), _round(self.rbla[1] + space + track))

        # read wordline heads in the lower gap
        self.rwl_cut = (_round(room + r["licon.14"]), _round(room + r["licon.14"] + contact))
        via = r["via.1a"]
        pad_half = via / 2 + r["via.4a"]
        self.rwl_mid = _round((self.rwl_cut[0] + self.rwl_cut[1]) / 2)
        self.rwl_pad = (_round(min(self.rwl_cut[0] - r["m1.4"], self.rwl_mid - pad_half)),
                        _round(max(self.rwl_cut[1] + r["m1.4"], self.rwl_mid + pad_half)))
        self.wbl = (_round(self.rwl_pad[1] + space), _round(self.rwl_pad[1] + space + track))
        self.wblb = (_round(self.wbl[1] + space), _round(self.wbl[1] + space + track))
        head_top = self.rwl_cut[1] + r["licon.8"]
        core_bottom = _round(head_top + r["poly.2"] + r["poly.8"])
        self.core = (core_bottom, _round(core_bottom + max(LATCH_N.w, ACCESS_N.w)))
        self.bar = (_round(room + r["poly.4"]), _round(room + r["poly.4"] + r["poly.1a"]))

        # core contacts, centred in the core strip
        middle = (self.core[0] + self.core[1]) / 2
        self.core_cut = (snap_up(middle - contact / 2), _round(snap_up(middle - contact / 2) + contact))
        self.vss_li_top = _round(self.core_cut[1] + r["li.5"])

        # cross-coupling and write wordline heads in the upper gap
        low = max(self.core[1] + r["licon.14"], self.vss_li_top + r["li.3"] + r["li.5"])
        self.low_cut = (snap_up(low), _round(snap_up(low) + contact))
        self.low_li = (_round(self.low_cut[0] - r["li.5"]), _round(self.low_cut[1] + r["li.5"]))
        strap_half = max(contact / 2 + r["m1.4"], via / 2 + r["via.4a"])
        self.wwl_mid = _round((self.low_cut[0] + self.low_cut[1]) / 2)
        self.wwl_strap = (_round(self.wwl_mid - strap_half), _round(self.wwl_mid + strap_half))

        # p strip, with the QB gate's contact above it, and the top edge
        self.p = (_round(self.low_cut[1] + r["licon.9"]), _round(self.low_cut[1] + r["licon.9"] + LATCH_P.w))
        p_cut = snap_up((self.p[0] + self.p[1]) / 2 - contact / 2)
        self.p_cut = (p_cut, _round(p_cut + contact))
        self.high_cut = (_round(self.p[1] + r["licon.9"]), _round(self.p[1] + r["licon.9"] + contact))
        self.high_li = (_round(self.high_cut[0] - r["li.5"]), _round(self.high_cut[1] + r["li.5"]))
        self.height = _round(self.high_cut[1] + r["licon.8a"] + r["poly.2"] / 2)
        self.well = snap_up(self.core[1] + r["difftap.9"])
        self.vdd = (_round(self.height - track), self.height)
        if self.well > self.p[0] - r["difftap.8"]:
            raise ValueError("bitcell plan: no room for the well edge between the n and p strips")

        if self.wblb[1] + space > self.wwl_strap[0]:
            raise ValueError("bitcell plan: write bitline tracks collide with the wordline strap")
        if self.rblb[1] + space > self.rwl_pad[0]:
            raise ValueError("bitcell plan: read bitline tracks collide with the wordline pads")


def site_size(kit="sky130"):
    rules = kit_rules(kit)
    plan = Plan(rules.RULES, rules)
    return plan.site_width, plan.height


def _cut(sketch, x, y1, y2, layer="licon"):
    half = sketch.kit.RULES["licon.1"] / 2
    sketch.box(layer, _round(x - half), y1, _round(x + half), y2)


def bitcell(kit="sky130", layout=None, name="rf_bitcell"):
    layout = layout or new_layout()
    sketch = Sketch(layout, name, kit)
    r = sketch.kit.RULES
    plan = Plan(r, sketch.kit)
    c, g = plan.c, plan.g
    half = plan.contact / 2
    width, height = plan.width, plan.height
    edge_x = _round(c[0] - half - r["licon.5c"])

    # diffusion strips
    sketch.box("diff", edge_x, plan.read[0], _round(width - edge_x), plan.read[1])
    sketch.box("diff", edge_x, plan.core[0], _round(width - edge_x), plan.core[1])
    p_left = _round(c[1] - half - r["licon.5c"])
    p_right = _round(c[3] + half + r["licon.5c"])
    sketch.box("diff", p_left, plan.p[0], p_right, plan.p[1])

    # implants and well
    sketch.box("nsdm", 0.0, 0.0, width, plan.well)
    sketch.box("psdm", 0.0, plan.well, width, height)
    sketch.box("nwell", 0.0, plan.well, width, height)

    # poly: read stack gates, joined pull-down gates of the read ports
    bottom = _round(plan.read[0] - r["poly.8"])
    top = _round(plan.p[1] + r["poly.8"])
    read_l = READ_N.l / 2
    head_x = half + r["licon.8a"]
    head_y = r["licon.8"]
    for x in (g[0], g[3]):
        sketch.box("poly", _round(x - read_l), bottom, _round(x + read_l), plan.rwl_cut[1] + head_y)
        sketch.box("poly", _round(x - head_x), plan.rwl_cut[0] - head_y, _round(x + head_x), plan.rwl_cut[1] + head_y)
    sketch.box("poly", _round(g[1] - read_l), bottom, _round(g[1] + read_l), plan.bar[1])
    sketch.box("poly", _round(g[1] - read_l), plan.bar[0], _round(g[2] + read_l), plan.bar[1])

    # poly: write access gates with their heads above the core strip
    core_bottom = _round(plan.core[0] - r["poly.8"])
    head_low = (_round(plan.low_cut[0] - r["licon.8a"]), _round(plan.low_cut[1] + r["licon.8a"]))
    head_high = (_round(plan.high_cut[0] - r["licon.8a"]), _round(plan.high_cut[1] + r["licon.8a"]))
    access = {"Q": (g[0], ACCESS_N), "QB": (g[3], ACCESS_N)}
    for x, size in access.values():
        access_l = size.l / 2
        sketch.box("poly", _round(x - access_l), core_bottom, _round(x + access_l), head_low[1])
        sketch.box("poly", _round(x - half - r["licon.8"]), head_low[0], _round(x + half + r["licon.8"]), head_low[1])

    # poly: latch gates, QB gate in column 2 and Q gate in column 3
    n_l, p_l = LATCH_N.l / 2, LATCH_P.l / 2
    sketch.box("poly", _round(g[1] - n_l), core_bottom, _round(g[1] + n_l), head_low[1])
    sketch.box("poly", _round(g[1] - p_l), head_low[1], _round(g[1] + p_l), head_high[1])
    sketch.box("poly", _round(g[1] - half - r["licon.8"]), head_high[0], _round(g[1] + half + r["licon.8"]), head_high[1])
    sketch.box("poly", _round(g[2] - read_l), bottom, _round(g[2] + read_l), plan.bar[1])
    sketch.box("poly", _round(g[2] - n_l), plan.bar[0], _round(g[2] + n_l), head_low[0])
    sketch.box("poly", _round(g[2] - p_l), head_low[0], _round(g[2] + p_l), top)
    sketch.box("poly", _round(g[2] - half - r["licon.8"]), head_low[0], _round(g[2] + half + r["licon.8"]), head_low[1])

    # poly contacts and npc
    npc = r["licon.15"]
    for x in (g[0], g[3]):
        _cut(sketch, x, *plan.rwl_cut)
        _cut(sketch, x, *plan.low_cut)
    _cut(sketch, g[2], *plan.low_cut)
    _cut(sketch, g[1], *plan.high_cut)
    npc_x = (_round(g[0] - half - npc), _round(g[3] + half + npc))
    sketch.box("npc", npc_x[0], plan.rwl_cut[0] - npc, npc_x[1], plan.rwl_cut[1] + npc)
    sketch.box("npc", npc_x[0], plan.low_cut[0] - npc, npc_x[1], plan.low_cut[1] + npc)

    # The top npc runs to the edge and merges with the mirrored cell's, because two boxes would sit closer than npc.2
    sketch.box("npc", _round(g[1] - half - npc), plan.high_cut[0] - npc, _round(g[1] + half + npc), height)

    # diffusion contacts: read strip
    highest_cut = _round(plan.read[1] - r["licon.5a"] - plan.contact)
    rbla_cut = min(_round(plan.rbla[0] + r["m1.4"]), highest_cut)
    rblb_cut = min(_round(plan.rblb[0] + r["m1.4"]), highest_cut)
    vss_cut = _round(max(plan.read[0] + r["licon.5c"], plan.rail - plan.contact / 2))
    _cut(sketch, c[0], rbla_cut, _round(rbla_cut + plan.contact))
    _cut(sketch, c[4], rblb_cut, _round(rblb_cut + plan.contact))
    _cut(sketch, c[2], vss_cut, _round(vss_cut + plan.contact))

    # diffusion contacts: core and p strips
    for x in c:
        _cut(sketch, x, *plan.core_cut)
    for x in c[1:4]:
        _cut(sketch, x, *plan.p_cut)

    # li: bitline stubs
    li5 = r["li.5"]
    mcon_in = r["m1.4"]
    rbla_mcon = _round(plan.rbla[0] + mcon_in)
    rblb_mcon = _round(plan.rblb[0] + mcon_in)
    wbl_mcon = _round(plan.wbl[0] + mcon_in)
    wblb_mcon = _round(plan.wblb[0] + mcon_in)
    stubs = [
        (c[0], rbla_cut, rbla_mcon),
        (c[4], rblb_cut, rblb_mcon),
        (c[0], plan.core_cut[0], wbl_mcon),
        (c[4], plan.core_cut[0], wblb_mcon),
    ]
    for x, cut, mcon in stubs:
        low = min(cut - li5, mcon)
        high = max(cut + plan.contact + li5, mcon + plan.contact)
        sketch.box("li", _round(x - half), _round(low), _round(x + half), _round(high))
        _cut(sketch, x, mcon, _round(mcon + plan.contact), "mcon")

    # li: ground from both strips down to the rail
    vss_li = rail_contact(sketch, c[2], 0.0, 1)
    sketch.box("li", _round(c[2] - half), vss_li, _round(c[2] + half), plan.vss_li_top)

    # li: supply from the p strip up to the rail
    # The QB gate's li crosses above the supply contact, so metal 1 drops from the rail onto it
    sketch.box("li", _round(c[2] - half), _round(plan.p_cut[0] - li5), _round(c[2] + half), _round(plan.p_cut[1] + li5))
    _cut(sketch, c[2], *plan.p_cut, layer="mcon")
    tab = half + r["m1.4"]
    sketch.box("met1", _round(c[2] - tab), _round(plan.p_cut[0] - r["m1.5"]), _round(c[2] + tab), plan.vdd[1])

    # li: storage nodes and the cross-coupling
    node_low = _round(plan.core_cut[0] - li5)
    node_high = _round(plan.p_cut[1] + li5)
    sketch.box("li", _round(c[1] - half), node_low, _round(c[1] + half), node_high)
    sketch.box("li", _round(c[3] - half), node_low, _round(c[3] + half), plan.high_li[1])
    sketch.box("li", _round(c[1] - half), plan.low_li[0], _round(g[2] + half), plan.low_li[1])
    sketch.box("li", _round(g[1] - half), plan.high_li[0], _round(c[3] + half), plan.high_li[1])
    node_y = snap_up((plan.low_li[1] + plan.p[0]) / 2)
    sketch.label("li", "Q", c[1], node_y)
    sketch.label("li", "QB", c[3], node_y)

    # li and mcon: wordline heads
    for x in (g[0], g[3]):
        sketch.box("li", _round(x - half - li5), plan.rwl_cut[0], _round(x + half + li5), plan.rwl_cut[1])
        _cut(sketch, x, *plan.rwl_cut, layer="mcon")
        sketch.box("li", _round(x - half), plan.low_li[0], _round(x + half), plan.low_li[1])
        _cut(sketch, x, *plan.low_cut, layer="mcon")

    # metal 1: rails, bitlines, wordline pads and the write wordline strap
    draw_tracks(sketch, plan, width, BITLINES)
    pad_x = half + r["via.5a"] - (half - r["via.1a"] / 2)
    pad_x = max(pad_x, half + r["m1.5"])
    for x in (g[0], g[3]):
        sketch.box("met1", _round(x - pad_x), plan.rwl_pad[0], _round(x + pad_x), plan.rwl_pad[1])
    strap_x = half + r["m1.5"]
    sketch.box("met1", _round(g[0] - strap_x), plan.wwl_strap[0], _round(g[3] + strap_x), plan.wwl_strap[1])

    # vias and metal 2 wordlines
    via_half = r["via.1a"] / 2
    m2_half = via_half + r["m2.4"]
    wordlines = {"RWLA": (g[0], plan.rwl_mid), "WWL": (c[2], plan.wwl_mid), "RWLB": (g[3], plan.rwl_mid)}
    for net, (x, y) in wordlines.items():
        sketch.box("via", _round(x - via_half), _round(y - via_half), _round(x + via_half), _round(y + via_half))
        sketch.box("met2", _round(x - m2_half), 0.0, _round(x + m2_half), height)
        sketch.label("met2", net, x, snap_up(height / 2))

    sketch.outline(0.0, 0.0, width, height)
    return sketch.cell


def draw_tracks(sketch, plan, width, nets=()):
    """Draw the rails and the named bitline tracks across a cell, each labelled at its middle."""
    bands = {"VSS": (0.0, plan.rail), "RBLA": plan.rbla, "RBLB": plan.rblb, "WBL": plan.wbl, "WBLB": plan.wblb, "VDD": plan.vdd}
    for net, (y1, y2) in bands.items():
        if net in nets or net in ("VSS", "VDD"):
            sketch.box("met1", 0.0, y1, width, y2)
            sketch.label("met1", net, snap_up(width / 2), snap_up((y1 + y2) / 2))


def draw_tap(sketch, plan, left=0.0):
    """Draw a tap column two sites wide with its left edge at x = left, and return its width.

    The column draws its taps, implants, well and the li1 and mcon down to both rails,
    but no metal 1, so a cell that holds it draws its own rails and tracks across it.
    """
    r = sketch.kit.RULES
    width, height = plan.site_width * 2, plan.height
    half = plan.contact / 2
    edge_x = r["difftap.3"] / 2
    edge_y = r["difftap.3"] / 2
    middle = _round(left + snap_up(width / 2))
    right = _round(left + width)

    # implants and well, opposite to the bitcell's in each band
    # The implant edge sits one implant space above the bitcell's, because the two
    # edges meeting at one point would leave a corner-to-corner nsdm and psdm gap of zero.
    implant_edge = snap_up(plan.well + r["nsdm.1"])
    sketch.box("psdm", left, 0.0, right, implant_edge)
    sketch.box("nsdm", left, implant_edge, right, height)
    sketch.box("nwell", left, plan.well, right, height)

    # p tap to ground and n tap to supply
    enclosure = r["nsd.5a"]
    bands = {
        "VSS": (edge_y, _round(min(plan.well - r["difftap.11"], implant_edge - enclosure))),
        "VDD": (_round(max(plan.well + r["difftap.10"], implant_edge + enclosure)), _round(height - r["difftap.10"])),
    }
    for net, (y1, y2) in bands.items():
        # The row's end taps have no well beyond them, so the n tap keeps its well enclosure inside the cell
        margin = edge_x if net == "VSS" else r["difftap.10"]
        sketch.box("tap", _round(left + margin), y1, _round(right - margin), y2)
        first = _round(y1 + r["licon.7"])
        count = int((y2 - r["licon.7"] - first - plan.contact) // (plan.contact + r["licon.2"])) + 1
        pitch = plan.contact + r["licon.2"]
        span = count * plan.contact + (count - 1) * r["licon.2"]
        start = snap_up(first + ((y2 - r["licon.7"] - first) - span) / 2)
        for index in range(count):
            y = _round(start + index * pitch)
            _cut(sketch, middle, y, _round(y + plan.contact))
        last = _round(start + (count - 1) * pitch + plan.contact)
        if net == "VSS":
            edge = rail_contact(sketch, middle, 0.0, 1)
            sketch.box("li", _round(middle - half), edge, _round(middle + half), _round(last + r["li.5"]))
        else:
            edge = rail_contact(sketch, middle, height, -1)
            sketch.box("li", _round(middle - half), _round(start - r["li.5"]), _round(middle + half), edge)
    return width


def tap(kit="sky130", layout=None, name="rf_tap"):
    layout = layout or new_layout()
    sketch = Sketch(layout, name, kit)
    r = sketch.kit.RULES
    plan = Plan(r, sketch.kit)
    width = draw_tap(sketch, plan)

    # metal 1 rails, and the bitlines that run through the column
    draw_tracks(sketch, plan, width, BITLINES)

    sketch.outline(0.0, 0.0, width, plan.height)
    return sketch.cell
