"""Guard rings"""

from rapidports.layout.common import LayoutError, Sketch, new_layout, snap_up
from rapidports.layout.via import cuts

KINDS = {"p": ("psdm", "VSS"), "n": ("nsdm", "VDD")}


def ring_width(kit_rules):
    rules = kit_rules.RULES
    return round(rules["licon.1"] + 2 * rules["licon.5c"], 4)


def _frame(sketch, layer, x1, y1, x2, y2, width):
    """Four boxes that close a ring of the given width outside (x1, y1, x2, y2)."""
    sketch.box(layer, x1 - width, y1 - width, x2 + width, y1)
    sketch.box(layer, x1 - width, y2, x2 + width, y2 + width)
    sketch.box(layer, x1 - width, y1, x1, y2)
    sketch.box(layer, x2, y1, x2 + width, y2)


def draw_ring(sketch, kind, x1, y1, x2, y2, strap=True, net=None, label=True):
    """Draw a closed tap ring whose inner edge is the box given, contacted all round.

    A ring inside a block that has its own pins leaves its label out (label false).
    """
    if kind not in KINDS:
        raise LayoutError(f"unknown ring {kind!r}: use p or n")
    if x2 - x1 <= 0 or y2 - y1 <= 0:
        raise LayoutError(f"a ring needs a box to enclose, not ({x1}, {y1}, {x2}, {y2})")
    rules = sketch.kit.RULES
    implant, default_net = KINDS[kind]
    net = net or default_net
    width = ring_width(sketch.kit)
    contact = rules["licon.1"]

    # tap, implant and well
    _frame(sketch, "tap", x1, y1, x2, y2, width)
    grow = rules["nsd.5a"]
    _frame(sketch, implant, round(x1 + grow, 4), round(y1 + grow, 4), round(x2 - grow, 4), round(y2 - grow, 4), round(width + 2 * grow, 4))
    if kind == "n":
        well = rules["difftap.10"]
        sketch.box("nwell", x1 - width - well, y1 - width - well, x2 + width + well, y2 + width + well)

    # contacts along each side, clear of the corners
    offset = rules["licon.5c"]
    keep = rules["licon.7"]
    lines = [
        (x1 - width + keep, y1 - width + offset, x2 + width - keep, y1 - offset),
        (x1 - width + keep, y2 + offset, x2 + width - keep, y2 + width - offset),
        (x1 - width + offset, y1 + keep, x1 - offset, y2 - keep),
        (x2 + offset, y1 + keep, x2 + width - offset, y2 - keep),
    ]
    for left, bottom, right, top in lines:
        if min(right - left, top - bottom) >= contact - 1e-9:
            cuts(sketch, "licon", "licon.1", "licon.2", round(left, 4), round(bottom, 4), round(right, 4), round(top, 4))

    # li ring over the contacts
    li_in = rules["licon.5c"]
    _frame(sketch, "li", round(x1 - li_in, 4), round(y1 - li_in, 4), round(x2 + li_in, 4), round(y2 + li_in, 4), contact)
    top_layer = "li"

    # metal 1 ring
    if strap:
        mcon = rules["ct.1"]
        for left, bottom, right, top in lines:
            if min(right - left, top - bottom) >= mcon - 1e-9:
                cuts(sketch, "mcon", "ct.1", "ct.2", round(left, 4), round(bottom, 4), round(right, 4), round(top, 4))
        m1 = rules["m1.4"]
        _frame(sketch, "met1", round(x1 - li_in + m1, 4), round(y1 - li_in + m1, 4), round(x2 + li_in - m1, 4), round(y2 + li_in - m1, 4),
               round(contact + 2 * m1, 4))
        top_layer = "met1"
    if label:
        sketch.label(top_layer, net, snap_up((x1 + x2) / 2), snap_up(y1 - width / 2))
    return round(x1 - width, 4), round(y1 - width, 4), round(x2 + width, 4), round(y2 + width, 4)


def ring(kind, x1, y1, x2, y2, strap=True, net=None, kit="sky130", layout=None, name=None):
    """A guard ring around the box given, as a cell of its own."""
    if kind not in KINDS:
        raise LayoutError(f"unknown ring {kind!r}: use p or n")
    if x2 - x1 <= 0 or y2 - y1 <= 0:
        raise LayoutError(f"a ring needs a box to enclose, not ({x1}, {y1}, {x2}, {y2})")
    layout = layout or new_layout()
    sketch = Sketch(layout, name or f"{kind}ring", kit)
    draw_ring(sketch, kind, x1, y1, x2, y2, strap, net)
    sketch.cell.shapes(sketch.layer("boundary")).insert(sketch.cell.bbox())
    return sketch.cell
