"""MOS devices with their own body ties"""

import klayout.db as db

from rapidports.layout import guard, mos, tap
from rapidports.layout.common import Sketch, nm, new_layout, snap_up

BODY = {"nfet": "p", "pfet": "n"}


def _copy_into(sketch, child, x=0.0, y=0.0):
    """Flatten a primitive into the sketch, leaving out its outline."""
    layout = sketch.layout
    boundary = layout.find_layer(*sketch.kit.LAYERS["boundary"])
    shift = db.Trans(nm(x), nm(y))
    for index in layout.layer_indexes():
        if index == boundary:
            continue
        for shape in child.shapes(index).each():
            sketch.cell.shapes(index).insert(shape, shift)


def _finish(sketch, child_names):
    """Draw the outline one half nwell space outside every shape, so that copies abut cleanly."""
    rules = sketch.kit.RULES
    margin = snap_up(rules["nwell.2a"] / 2)
    box = sketch.cell.bbox()
    um = sketch.layout.dbu
    sketch.outline(round(box.left * um - margin, 4), round(box.bottom * um - margin, 4),
                   round(box.right * um + margin, 4), round(box.top * um + margin, 4))
    for name in child_names:
        sketch.layout.delete_cell(sketch.layout.cell(name).cell_index())
    return sketch.cell


def tapped(kind, w, l, nf=1, shared_gate=True, gate_end="top", kit="sky130", layout=None, name=None):
    """A MOS device with a body tap strip below it."""
    mos.check_size(kind, w, l, nf, kit)
    layout = layout or new_layout()
    sketch = Sketch(layout, name or f"{kind}_tap_w{w:g}_l{l:g}_nf{nf}".replace(".", "p"), kit)
    rules = sketch.kit.RULES
    device = mos.mos(kind, w, l, nf, shared_gate, gate_end, kit=kit, layout=layout, name=f"{sketch.cell.name}_device")
    _copy_into(sketch, device)

    # body strip under the device
    diff = db.Region(device.begin_shapes_rec(layout.layer(*sketch.kit.LAYERS["diff"]))).bbox()
    metal = db.Region()
    for layer in ("poly", "li", "met1"):
        metal += db.Region(device.begin_shapes_rec(layout.layer(*sketch.kit.LAYERS[layer])))
    metal = metal.bbox()
    um = layout.dbu
    length = max(round(diff.width() * um, 4), rules["licon.1"] + 2 * rules["licon.7"])
    strip = tap.tap(BODY[kind], length, net="B", kit=kit, layout=layout, name=f"{sketch.cell.name}_body")
    strip_metal = db.Region(strip.begin_shapes_rec(layout.layer(*sketch.kit.LAYERS["met1"]))).bbox()
    y = round(metal.bottom * um - rules["li.3"] - strip_metal.top * um, 4)
    y = -snap_up(-y)
    _copy_into(sketch, strip, round(diff.left * um, 4), y)

    # one well over device and tap
    if kind == "pfet":
        well = db.Region(sketch.cell.begin_shapes_rec(layout.layer(*sketch.kit.LAYERS["nwell"]))).bbox()
        sketch.cell.shapes(layout.layer(*sketch.kit.LAYERS["nwell"])).insert(well)
    return _finish(sketch, [device.name, strip.name])


def ringed(kind, w, l, nf=1, kit="sky130", layout=None, name=None):
    """A MOS device inside a closed guard ring that ties its body."""
    mos.check_size(kind, w, l, nf, kit)
    layout = layout or new_layout()
    sketch = Sketch(layout, name or f"{kind}_ring_w{w:g}_l{l:g}_nf{nf}".replace(".", "p"), kit)
    rules = sketch.kit.RULES
    device = mos.mos(kind, w, l, nf, kit=kit, layout=layout, name=f"{sketch.cell.name}_device")
    _copy_into(sketch, device)

    # ring clear of the device's diffusion, implants and metal
    box = sketch.cell.bbox()
    um = layout.dbu
    clear = snap_up(rules["difftap.3"] - rules["nsd.5a"])
    inner = (round(box.left * um - clear, 4), round(box.bottom * um - clear, 4),
             round(box.right * um + clear, 4), round(box.top * um + clear, 4))
    guard.draw_ring(sketch, BODY[kind], *inner, net="B")
    return _finish(sketch, [device.name])


def padded(child, name, kit="sky130"):
    """A copy of a primitive with the outline margin that lets its copies abut."""
    sketch = Sketch(child.layout(), name, kit)
    _copy_into(sketch, child)
    return _finish(sketch, [child.name])
