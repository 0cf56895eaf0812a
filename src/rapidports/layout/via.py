"""Contacts and via stacks"""

from rapidports.layout.common import LayoutError, Sketch, new_layout, snap_up

BOTTOMS = ("ndiff", "pdiff", "ntap", "ptap", "poly", "li", "met1", "met2")
LEVELS = ("li", "met1", "met2", "met3")

# Cut above each level, with its size and spacing rules
CUTS = {
    "diffusion": ("licon", "licon.1", "licon.2"),
    "li": ("mcon", "ct.1", "ct.2"),
    "met1": ("via", "via.1a", "via.2"),
    "met2": ("via2", "via2.1a", "via2.2"),
}

# Enclosure of the cut below and above each layer: (all round, one direction)
BELOW = {
    "li": (None, "li.5"),
    "met1": ("m1.4", "m1.5"),
    "met2": ("m2.4", "m2.5"),
    "met3": ("m3.4", None),
}
ABOVE = {
    "met1": ("via.4a", "via.5a"),
    "met2": ("via2.4", "via2.5"),
}
AREA = {"li": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6"}
WIDTH = {"li": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1"}


def _cut_count(span, size, space):
    return max(1, int((span - size + 1e-9) // (size + space)) + 1)


def _check(bottom, top, width, height):
    if bottom not in BOTTOMS:
        raise LayoutError(f"unknown stack bottom {bottom!r}: use one of {', '.join(BOTTOMS)}")
    if top not in LEVELS:
        raise LayoutError(f"unknown stack top {top!r}: use one of {', '.join(LEVELS)}")
    start = LEVELS.index(bottom) if bottom in LEVELS else 0
    if LEVELS.index(top) < start or top == bottom:
        raise LayoutError(f"a stack runs upwards, and {top} is not above {bottom}")
    if width <= 0 or height <= 0:
        raise LayoutError(f"a stack needs a positive size, not {width} x {height} um")
    return LEVELS[start:LEVELS.index(top) + 1]


def cuts(sketch, cut, size_rule, space_rule, x1, y1, x2, y2):
    """Fill a box with as many cuts as fit, centred, and return the box they cover."""
    size, space = sketch.kit.RULES[size_rule], sketch.kit.RULES[space_rule]
    columns = _cut_count(x2 - x1, size, space)
    rows = _cut_count(y2 - y1, size, space)
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left = snap_up((x1 + x2 - span_x) / 2)
    bottom = snap_up((y1 + y2 - span_y) / 2)
    for column in range(columns):
        for row in range(rows):
            x = round(left + column * (size + space), 4)
            y = round(bottom + row * (size + space), 4)
            sketch.box(cut, x, y, x + size, y + size)
    return left, bottom, round(left + span_x, 4), round(bottom + span_y, 4)


def enclose(sketch, layer, box, all_round, one_way, along="x"):
    """Draw layer around box with its enclosure, meeting the layer's width and area."""
    rules = sketch.kit.RULES
    x1, y1, x2, y2 = box
    ex = ey = all_round
    if along == "x":
        ex = max(ex, one_way)
    else:
        ey = max(ey, one_way)
    x1, x2, y1, y2 = x1 - ex, x2 + ex, y1 - ey, y2 + ey
    width = rules[WIDTH[layer]] if layer in WIDTH else 0
    if x2 - x1 < width:
        grow = snap_up((width - (x2 - x1)) / 2)
        x1, x2 = x1 - grow, x2 + grow
    if y2 - y1 < width:
        grow = snap_up((width - (y2 - y1)) / 2)
        y1, y2 = y1 - grow, y2 + grow
    if layer in AREA:
        while (x2 - x1) * (y2 - y1) < rules[AREA[layer]] - 1e-9:
            if along == "x":
                x1, x2 = round(x1 - 0.005, 4), round(x2 + 0.005, 4)
            else:
                y1, y2 = round(y1 - 0.005, 4), round(y2 + 0.005, 4)
    box = tuple(round(value, 4) for value in (x1, y1, x2, y2))
    sketch.box(layer, *box)
    return box


def draw_stack(sketch, bottom, top, x1, y1, x2, y2, along="x", net=None):
    """Draw a contact and via stack on an existing sketch, with its cuts inside the box given."""
    levels = _check(bottom, top, x2 - x1, y2 - y1)
    rules = sketch.kit.RULES
    drawn = {}
    below = None
    if bottom not in LEVELS:
        cut_box = cuts(sketch, *CUTS["diffusion"], x1, y1, x2, y2)
        if bottom == "poly":
            drawn["poly"] = enclose(sketch, "poly", cut_box, rules["licon.8"], rules["licon.8a"], along)
            enclose(sketch, "npc", cut_box, rules["licon.15"], 0.0, along)
        elif bottom in ("ndiff", "pdiff"):
            drawn["diff"] = enclose(sketch, "diff", cut_box, rules["licon.5a"], rules["licon.5c"], along)
        else:
            drawn["tap"] = enclose(sketch, "tap", cut_box, rules["licon.5a"], rules["licon.7"], along)
        if bottom in ("ndiff", "ptap"):
            implant = "nsdm" if bottom == "ndiff" else "psdm"
            enclose(sketch, implant, drawn.get("diff", drawn.get("tap")), rules["nsd.5a"], 0.0, along)
        if bottom in ("pdiff", "ntap"):
            implant = "psdm" if bottom == "pdiff" else "nsdm"
            enclose(sketch, implant, drawn.get("diff", drawn.get("tap")), rules["nsd.5a"], 0.0, along)
            well = rules["difftap.8"] if bottom == "pdiff" else rules["difftap.10"]
            enclose(sketch, "nwell", drawn.get("diff", drawn.get("tap")), well, 0.0, along)
        below = cut_box
    else:
        cut_box = None

    for index, level in enumerate(levels):
        above_box = None
        if level != top:
            above_box = cuts(sketch, *CUTS[level], x1, y1, x2, y2)
        boxes = []
        if below is not None:
            all_round, one_way = BELOW[level]
            boxes.append((below, _value(rules, all_round), _value(rules, one_way)))
        if above_box is not None:
            all_round, one_way = ABOVE.get(level, (None, None))
            boxes.append((above_box, _value(rules, all_round), _value(rules, one_way)))
        if not boxes:
            boxes.append(((x1, y1, x2, y2), 0.0, 0.0))
        union = _union_enclosed(boxes, along)
        drawn[level] = enclose(sketch, level, union, 0.0, 0.0, along)
        below = above_box
    if net:
        x_mid = round((drawn[top][0] + drawn[top][2]) / 2, 4)
        y_mid = round((drawn[top][1] + drawn[top][3]) / 2, 4)
        sketch.label(top, net, snap_up(x_mid), snap_up(y_mid))
    return drawn


def _value(rules, name):
    return rules[name] if name else 0.0


def _union_enclosed(boxes, along):
    result = None
    for (x1, y1, x2, y2), all_round, one_way in boxes:
        ex, ey = (max(all_round, one_way), all_round) if along == "x" else (all_round, max(all_round, one_way))
        grown = (x1 - ex, y1 - ey, x2 + ex, y2 + ey)
        if result is None:
            result = grown
        else:
            result = (min(result[0], grown[0]), min(result[1], grown[1]), max(result[2], grown[2]), max(result[3], grown[3]))
    return tuple(round(value, 4) for value in result)


def stack(bottom, top, width=0.17, height=0.17, along="x", net=None, kit="sky130", layout=None, name=None):
    """A contact and via stack as a cell of its own, with its cut area of width x height um."""
    _check(bottom, top, width, height)
    layout = layout or new_layout()
    sketch = Sketch(layout, name or f"stack_{bottom}_{top}", kit)
    drawn = draw_stack(sketch, bottom, top, 0.0, 0.0, width, height, along, net)
    x1 = min(box[0] for box in drawn.values())
    y1 = min(box[1] for box in drawn.values())
    x2 = max(box[2] for box in drawn.values())
    y2 = max(box[3] for box in drawn.values())
    sketch.outline(x1, y1, x2, y2)
    return sketch.cell
