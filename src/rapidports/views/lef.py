"""LEF abstracts of drawn cells"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from rapidports import tech

LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def _um(value):
    return f"{value / 1000:.3f}"


def _rect(box):
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def site_lef(name, width, height):
    return "\n".join([
        "VERSION 5.7 ;",
        f"SITE {name}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        f"END {name}",
        "END LIBRARY",
        "",
    ])


def _abstract(cell, ports, kit, pin_layers):
    """The outline, the pin shapes {port: {layer: [box]}} and the obstructions {layer: [box]} of a cell.

    A merged shape on a layer of pin_layers that holds a port's label is that port's pin; every
    other shape of every metal is an obstruction.
    """
    rules = tech.load(kit)
    layout = cell.layout()
    boundary = layout.find_layer(*rules.LAYERS["boundary"])
    if boundary is None or cell.bbox_per_layer(boundary).empty():
        raise LefError(f"{cell.name} has no outline on the boundary layer")
    outline = cell.bbox_per_layer(boundary)

    pins = {port: {} for port in ports}
    obstructions = {}
    for name, lef_name in LEF_LAYERS.items():
        drawn = layout.find_layer(*rules.LAYERS[name])
        if drawn is None:
            continue
        region = db.Region(cell.begin_shapes_rec(drawn)).merged()
        texts = []
        label_layer = layout.find_layer(*rules.LABELS[name])
        if label_layer is not None and name in pin_layers:
            for shape in cell.each_shape(label_layer):
                if shape.is_text():
                    texts.append(shape.text)
        for polygon in region.each():
            owners = {text.string for text in texts if polygon.inside(text.trans.disp.to_p())}
            owners &= set(ports)
            if len(owners) > 1:
                raise LefError(f"{cell.name}: one {name} shape holds the labels {', '.join(sorted(owners))}")
            target = pins[owners.pop()].setdefault(lef_name, []) if owners else obstructions.setdefault(lef_name, [])
            target.extend(_boxes(polygon))
    missing = [port for port, shapes in pins.items() if not shapes]
    if missing:
        raise LefError(f"{cell.name}: no labelled metal for {', '.join(missing)}")
    return outline, pins, obstructions


def _body(ports, pins, obstructions, directions):
    lines = []
    for port in ports:
        use = USES.get(port, "SIGNAL")
        direction = directions.get(port, "INOUT")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, boxes in pins[port].items():
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {_rect(box)}" for box in boxes]
        lines += ["    END", f"  END {port}"]
    if obstructions:
        lines.append("  OBS")
        for layer, boxes in obstructions.items():
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {_rect(box)}" for box in boxes]
        lines.append("  END")
    return lines


def cell_lef(cell, site, ports, kit="sky130", directions=None):
    """The abstract of a row cell: its outline, one PIN for each port and OBS for other metal."""
    outline, pins, obstructions = _abstract(cell, ports, kit, tuple(LEF_LAYERS))
    lines = ["VERSION 5.7 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", f"MACRO {cell.name}", "  CLASS CORE ;",
             f"  ORIGIN {_um(-outline.left)} {_um(-outline.bottom)} ;",
             f"  SIZE {_um(outline.width())} BY {_um(outline.height())} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    lines += _body(ports, pins, obstructions, directions or {})
    lines += [f"END {cell.name}", "END LIBRARY", ""]
    return "\n".join(lines)


def block_lef(cell, ports, kit="sky130", directions=None, pin_layer="met3"):
    """The abstract of a block: CLASS BLOCK, its outline, each port's pin on its labelled shape of
    pin_layer, and every other shape of every metal as an obstruction, pin_layer's routes too."""
    outline, pins, obstructions = _abstract(cell, ports, kit, (pin_layer,))
    lines = ["VERSION 5.7 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", f"MACRO {cell.name}", "  CLASS BLOCK ;",
             f"  ORIGIN {_um(-outline.left)} {_um(-outline.bottom)} ;",
             f"  SIZE {_um(outline.width())} BY {_um(outline.height())} ;"]
    lines += _body(ports, pins, obstructions, directions or {})
    lines += [f"END {cell.name}", "END LIBRARY", ""]
    return "\n".join(lines)


def _boxes(polygon):
    region = db.Region(polygon)
    return [piece.bbox() for piece in region.decompose_trapezoids_to_region().each()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write LEF abstracts of row cells")
    parser.add_argument("gds", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--site", required=True)
    parser.add_argument("--ports", required=True, help="the cell's ports, space separated")
    arguments = parser.parse_args(argv)
    if not arguments.gds.exists():
        sys.exit(f"lef: no layout at {arguments.gds}")
    layout = db.Layout()
    layout.read(str(arguments.gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"lef: {arguments.gds} holds {len(tops)} top cells")
    try:
        text = cell_lef(tops[0], arguments.site, arguments.ports.split())
    except LefError as error:
        sys.exit(f"lef: {error}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"lef: wrote {arguments.output}")


if __name__ == "__main__":
    main()
