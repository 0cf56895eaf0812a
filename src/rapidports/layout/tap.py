"""Tap strips"""

from rapidports.layout.common import LayoutError, Sketch, new_layout, snap_down, snap_up
from rapidports.layout.via import cuts

KINDS = {"n": ("nsdm", "VDD"), "p": ("psdm", "VSS")}


def tap(kind, length, strap=True, net=None, kit="sky130", layout=None, name=None):
    """An n tap in n-well or a p tap, length um along x, contacted in li1 and strapped in metal 1."""
    if kind not in KINDS:
        raise LayoutError(f"unknown tap {kind!r}: use n or p")
    layout = layout or new_layout()
    sketch = Sketch(layout, name or f"{kind}tap_{length:g}".replace(".", "p"), kit)
    rules = sketch.kit.RULES
    contact = rules["licon.1"]
    least = contact + 2 * rules["licon.7"]
    if length < least - 1e-9:
        raise LayoutError(f"a tap strip must be at least {least:g} um long, not {length} um")
    implant, default_net = KINDS[kind]
    net = net or default_net

    # tap, implant and well
    height = round(contact + 2 * rules["licon.5c"], 4)
    sketch.box("tap", 0.0, 0.0, length, height)
    grow = rules["nsd.5a"]
    sketch.box(implant, -grow, -grow, length + grow, height + grow)
    if kind == "n":
        well = rules["difftap.10"]
        grow_x = max(well, snap_up((rules["nwell.1"] - length) / 2))
        grow_y = max(well, snap_up((rules["nwell.1"] - height) / 2))
        sketch.box("nwell", -grow_x, -grow_y, length + grow_x, height + grow_y)

    # contacts and li1
    first, _, last, _ = cuts(sketch, "licon", "licon.1", "licon.2",
                             rules["licon.7"], rules["licon.5c"], length - rules["licon.7"], height - rules["licon.5c"])
    enclosure = rules["li.5"]
    li = (round(first - enclosure, 4), rules["licon.5c"], round(last + enclosure, 4), round(height - rules["licon.5c"], 4))
    sketch.box("li", *li)
    top = "li"

    # metal 1 strap
    if strap:
        x1, _, x2, _ = cuts(sketch, "mcon", "ct.1", "ct.2", li[0], li[1], li[2], li[3])
        x1, x2 = round(x1 - rules["m1.5"], 4), round(x2 + rules["m1.5"], 4)
        y1, y2 = round(li[1] - rules["m1.4"], 4), round(li[3] + rules["m1.4"], 4)
        while (x2 - x1) * (y2 - y1) < rules["m1.6"] - 1e-9:
            x1, x2 = round(x1 - 0.005, 4), round(x2 + 0.005, 4)
        sketch.box("met1", x1, y1, x2, y2)
        top = "met1"
    sketch.label(top, net, snap_down(length / 2), snap_down(height / 2))

    box = sketch.cell.bbox()
    sketch.cell.shapes(sketch.layer("boundary")).insert(box)
    return sketch.cell
