"""Register file slices and arrays"""

import klayout.db as db

from rapidports.layout import tiler
from rapidports.layout.common import LayoutError, labels, new_layout
from rapidports.regfile import bitcell, ports

# A tap column stands before every group of this many words, beside the port cells' own taps
TAP_EVERY = 4

SLICE_CONTROLS = ["RFS", "RFS_N", "LAT", "LAT_N", "PCA_N", "OEA", "OEA_N", "PCB_N", "OEB", "OEB_N"]
WORDLINES = ["WWL", "RWLA", "RWLB"]


def slice_ports(words):
    wordlines = [f"{line}[{word}]" for line in WORDLINES for word in range(words)]
    return ["MD", "Y", *SLICE_CONTROLS[:4], *wordlines, *SLICE_CONTROLS[4:], "QA", "QB", "VDD", "VSS"]


def array_ports(words, bits):
    data = lambda name: [f"{name}[{bit}]" for bit in range(bits)]
    wordlines = [f"{line}[{word}]" for line in WORDLINES for word in range(words)]
    return [*data("MD"), *data("Y"), *SLICE_CONTROLS[:4], *wordlines, *SLICE_CONTROLS[4:], *data("QA"), *data("QB"), "VDD", "VSS"]


def _promote(top, instance, names):
    """Label ports of a member in the top cell: names maps the member's label to the top's."""
    layout = top.layout()
    found = {}
    for text, layer, position in labels(instance.cell):
        found.setdefault(text, (layer, instance.trans * position.to_p()))
    for source, target in names.items():
        if source not in found:
            raise LayoutError(f"{instance.cell.name} has no label {source} to bring up as {target}")
        layer, position = found[source]
        top.shapes(layout.layer(*layer)).insert(db.Text(target, db.Trans(position.to_v())))


def slice_cell(words=8, layout=None, kit="sky130"):
    """One bit of every word: the write port, the bitcells with tap columns, and both read ports."""
    if not isinstance(words, int) or words < TAP_EVERY or words % TAP_EVERY:
        raise LayoutError(f"a slice holds a whole number of {TAP_EVERY}-word groups, not {words!r} words")
    layout = layout or new_layout()
    cells = _leaves(layout, kit)
    members = [(cells["rf_write_port"], False)]
    for word in range(words):
        if word and word % TAP_EVERY == 0:
            members.append((cells["rf_tap"], False))
        members.append((cells["rf_bitcell"], word % 2 == 1))
    members += [(cells["rf_read_port_a"], False), (cells["rf_read_port_b"], False)]
    width, _ = bitcell.site_size(kit)
    top = tiler.row(layout, members, f"rf_slice_{words}", width, kit)

    # label the slice's ports in its own top cell
    instances = list(top.each_inst())
    word = 0
    for instance in instances:
        name = instance.cell.name
        if name == "rf_write_port":
            _promote(top, instance, {net: net for net in ["MD", "Y", "RFS", "RFS_N", "LAT", "LAT_N", "VDD", "VSS"]})
        elif name == "rf_bitcell":
            _promote(top, instance, {line: f"{line}[{word}]" for line in WORDLINES})
            word += 1
        elif name == "rf_read_port_a":
            _promote(top, instance, {net: net for net in ["PCA_N", "OEA", "OEA_N"]})
        elif name == "rf_read_port_b":
            _promote(top, instance, {net: net for net in ["PCB_N", "OEB", "OEB_N", "QA", "QB"]})
    return top


def array_cell(words=8, bits=8, layout=None, kit="sky130"):
    """Slices stacked and mirrored about their shared rails, one for each bit."""
    layout = layout or new_layout()
    piece = slice_cell(words, layout, kit)
    top = tiler.tile(layout, piece, bits, 1, mirror_rows=True, mirror_columns=False, name=f"rf_array_{words}x{bits}", kit=kit)

    # label the shared lines once, and the data and rails of every bit
    # Each slice's rails are a piece of their own until the block's straps join them.
    shared = {net: net for net in SLICE_CONTROLS}
    shared.update({f"{line}[{word}]": f"{line}[{word}]" for line in WORDLINES for word in range(words)})
    for bit, instance in enumerate(sorted(top.each_inst(), key=lambda inst: inst.bbox().bottom)):
        names = {net: f"{net}[{bit}]" for net in ["MD", "Y", "QA", "QB"]}
        names.update({"VDD": "VDD", "VSS": "VSS"})
        if bit == 0:
            names.update(shared)
        _promote(top, instance, names)
    return top


LEAVES = {
    "rf_bitcell": lambda kit, layout: bitcell.bitcell(kit, layout),
    "rf_tap": lambda kit, layout: bitcell.tap(kit, layout),
    "rf_write_port": lambda kit, layout: ports.write_port(kit, layout),
    "rf_read_port_a": lambda kit, layout: ports.read_port("A", kit, layout),
    "rf_read_port_b": lambda kit, layout: ports.read_port("B", kit, layout),
}


def _leaves(layout, kit):
    """The leaf cells, drawn once per layout, so that several slices share them."""
    return {name: layout.cell(name) if layout.has_cell(name) else draw(kit, layout) for name, draw in LEAVES.items()}
