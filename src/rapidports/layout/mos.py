"""Multi-finger MOS devices"""

import klayout.db as db

from rapidports.layout.common import LayoutError, Sketch, kit_rules, new_layout, snap_up
from rapidports.layout.via import cuts

KINDS = {"nfet": "nfet_01v8", "pfet": "pfet_01v8"}


def check_size(kind, w, l, nf, kit="sky130"):
    rules = kit_rules(kit)
    if kind not in KINDS:
        raise LayoutError(f"unknown device {kind!r}: use nfet or pfet")
    device = rules.DEVICES[KINDS[kind]]
    if not isinstance(nf, int) or nf < 1:
        raise LayoutError(f"finger count must be a whole number of at least 1, not {nf!r}")
    if w < device["min_w"] - 1e-9:
        raise LayoutError(f"{kind} finger width {w} um is below the model's {device['min_w']} um")
    if l < device["min_l"] - 1e-9:
        raise LayoutError(f"{kind} length {l} um is below the model's {device['min_l']} um")
    return device


def mos(kind, w, l, nf=1, shared_gate=True, gate_end="top", kit="sky130", layout=None, name=None):
    """A MOS device of nf fingers, each w by l um, with source, drain and gate brought out.

    Diffusion runs along x and the fingers along y. Sources and drains alternate from
    the left, so nf odd puts a drain at the right end. Every strip is contacted in li1,
    the sources join on a metal 1 strap just below the device and the drains on a second
    one below it, and the gates join on a poly bar above, contacted in li1.

    With shared_gate False each finger keeps its own gate contact (G0, G1 and so on), at
    two staggered heights so that neighbouring heads keep their poly spacing. With
    gate_end "bottom" the whole device is drawn upside down, gates below and straps above.
    """
    device = check_size(kind, w, l, nf, kit)
    if gate_end not in ("top", "bottom"):
        raise LayoutError(f"gate contacts go on the top or bottom end, not {gate_end!r}")
    layout = layout or new_layout()
    sketch = Sketch(layout, name or f"{kind}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p"), kit)
    rules = sketch.kit.RULES
    contact = rules["licon.1"]
    gap = rules["licon.11"]
    strip = contact + 2 * gap
    pitch = round(l + strip, 4)
    centres = [round(index * pitch, 4) for index in range(nf + 1)]

    # diffusion and implant
    end = contact / 2 + rules["licon.5c"]
    diff = (-end, 0.0, round(centres[-1] + end, 4), w)
    sketch.box("diff", *diff)
    implant = "nsdm" if kind == "nfet" else "psdm"
    grow = rules["nsd.5a"]
    sketch.box(implant, diff[0] - grow, -grow, diff[2] + grow, w + grow)
    if kind == "pfet":
        well = rules["difftap.8"]
        sketch.box("nwell", diff[0] - well, -well, diff[2] + well, w + well)

    # gate contact row above the diffusion
    to_diff = rules["licon.14"] if kind == "nfet" else rules["licon.9"]
    head_low = round(w + to_diff, 4)
    head_high = round(head_low + contact, 4)
    bar = (head_low - rules["licon.8a"], head_high + rules["licon.8a"])

    # fingers, with one poly bar or a head of their own
    gate_centres = [round(centres[index] + strip / 2 + l / 2, 4) for index in range(nf)]
    enclosure = rules["li.5"]
    npc = rules["licon.15"]
    if shared_gate:
        for index in range(nf):
            x = round(centres[index] + strip / 2, 4)
            sketch.box("poly", x, -rules["poly.8"], x + l, bar[1])
        left = min(gate_centres[0] - contact / 2 - rules["licon.8"], centres[0] + strip / 2)
        right = max(gate_centres[-1] + contact / 2 + rules["licon.8"], centres[nf - 1] + strip / 2 + l)
        sketch.box("poly", snap_up(left) if left > 0 else -snap_up(-left), bar[0], right, bar[1])
        for x in gate_centres:
            x1 = round(x - contact / 2, 4)
            sketch.box("licon", x1, head_low, x1 + contact, head_high)
        sketch.box("npc", gate_centres[0] - contact / 2 - npc, head_low - npc, gate_centres[-1] + contact / 2 + npc, head_high + npc)
        sketch.box("li", gate_centres[0] - contact / 2 - enclosure, head_low, gate_centres[-1] + contact / 2 + enclosure, head_high)
        sketch.label("li", "G", gate_centres[0], round((head_low + head_high) / 2, 4))
    else:
        step = round(contact + 2 * rules["licon.8a"] + rules["poly.2"], 4)
        for index, x in enumerate(gate_centres):
            low = round(head_low + (index % 2) * step, 4)
            high = round(low + contact, 4)
            sketch.box("poly", round(x - l / 2, 4), -rules["poly.8"], round(x + l / 2, 4), high + rules["licon.8a"])
            sketch.box("poly", round(x - contact / 2 - rules["licon.8"], 4), low - rules["licon.8a"],
                       round(x + contact / 2 + rules["licon.8"], 4), high + rules["licon.8a"])
            sketch.box("licon", round(x - contact / 2, 4), low, round(x + contact / 2, 4), high)
            sketch.box("li", round(x - contact / 2 - enclosure, 4), low, round(x + contact / 2 + enclosure, 4), high)
            sketch.label("li", f"G{index}", x, round((low + high) / 2, 4))
        top_of_gates = round(head_high + (step if nf > 1 else 0.0), 4)
        sketch.box("npc", gate_centres[0] - contact / 2 - npc, head_low - npc, gate_centres[-1] + contact / 2 + npc, top_of_gates + npc)

    # source and drain strips
    strap_pitch = rules["ct.1"] + 2 * rules["m1.4"] + rules["m1.2"]
    source_row = round(-rules["poly.8"] - rules["li.3"] - rules["ct.1"] / 2, 4)
    rows = {"S": source_row, "D": round(source_row - strap_pitch, 4)}
    li_top = round(w - rules["licon.5c"] + enclosure, 4)
    for index, x in enumerate(centres):
        net = "S" if index % 2 == 0 else "D"
        x1 = round(x - contact / 2, 4)
        cuts(sketch, "licon", "licon.1", "licon.2", x1, rules["licon.5c"], x1 + contact, w - rules["licon.5c"])
        row = rows[net]
        sketch.box("li", x1, row - contact / 2, x1 + contact, li_top)
        sketch.box("mcon", x1, row - contact / 2, x1 + contact, row + contact / 2)

    # metal 1 straps
    for net, row in rows.items():
        xs = [x for index, x in enumerate(centres) if (index % 2 == 0) == (net == "S")]
        half = contact / 2 + rules["m1.4"]
        x1 = xs[0] - contact / 2 - rules["m1.5"]
        x2 = xs[-1] + contact / 2 + rules["m1.5"]
        while (x2 - x1) * 2 * half < rules["m1.6"]:
            x1, x2 = round(x1 - 0.005, 4), round(x2 + 0.005, 4)
        sketch.box("met1", x1, round(row - half, 4), x2, round(row + half, 4))
        sketch.label("met1", net, xs[0], row)

    # turn the device over about its diffusion
    if gate_end == "bottom":
        turn = db.Trans(db.Trans.M0, db.Vector(0, round(w * 1000)))
        sketch.cell.transform(turn)

    box = sketch.cell.bbox()
    sketch.cell.shapes(sketch.layer("boundary")).insert(box)
    return sketch.cell
