"""Digest of the views of rf_8x8"""

import hashlib
import sys
from pathlib import Path

import klayout.db as db

TOP = "rf_8x8"
LAYOUT = Path("build/gds/rf_8x8.gds")
NETLISTS = Path("build/netlist")


class DigestError(ValueError):
    """A view that is missing or can't be read."""


def properties(item):
    # Leave out the property set when there is none, which is the usual case
    if not item.prop_id:
        return ""
    return " properties " + repr(sorted((repr(key), repr(value)) for key, value in item.properties().items()))


def layout_lines(path):
    """The layout under TOP as text that doesn't depend on the order of the file."""
    path = Path(path)
    if not path.is_file():
        raise DigestError(f"{path}: no such layout, which make gds writes")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DigestError(f"{path}: can't be read as GDS ({error})") from None
    top = layout.cell(TOP)
    if top is None:
        raise DigestError(f"{path}: holds no cell {TOP}")

    # Name the layers by number and datatype, never by their index in this read
    layers = sorted((info.layer, info.datatype, index)
                    for index, info in zip(layout.layer_indexes(), layout.layer_infos()))
    cells = sorted([top, *(layout.cell(index) for index in top.called_cells())], key=lambda cell: cell.name)

    yield f"dbu {layout.dbu:.6g}"
    for cell in cells:
        yield f"cell {cell.name}"
        for layer, datatype, index in layers:
            shapes = sorted(shape.to_s() + properties(shape) for shape in cell.shapes(index).each())
            if shapes:
                yield f"layer {layer}/{datatype}"
                yield from shapes

        # Describe each instance by its child's name, since cell indices follow the file
        instances = []
        for instance in cell.each_inst():
            text = f"instance {instance.cell.name} {instance.cplx_trans}"
            if instance.is_regular_array():
                text += f" array {instance.a} {instance.na} {instance.b} {instance.nb}"
            instances.append(text + properties(instance))
        yield from sorted(instances)


def netlist_lines(folder):
    """The lines of every rf_*.spice in the folder, the block's netlist and its cells', less comments.

    The whole folder counts rather than the cells that the block instantiates, so a netlist
    left there by a cell that is no longer built changes the digest until make clean.
    """
    folder = Path(folder)
    paths = sorted(folder.glob("rf_*.spice"))
    if folder / f"{TOP}.spice" not in paths:
        raise DigestError(f"{folder / f'{TOP}.spice'}: no such netlist, which make netlist writes")
    for path in paths:
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise DigestError(f"{path}: can't be read ({getattr(error, 'strerror', None) or error})") from None
        yield f"netlist {path.name}"

        # Drop the comments, where xschem names each schematic by its absolute path
        yield from (line for line in text.splitlines() if not line.startswith("*"))


def views_digest(root=Path(".")):
    """sha256 of the built layout and netlists of rf_8x8 under root, as "sha256:<hex>"."""
    root = Path(root)
    digest = hashlib.sha256()
    for line in (*layout_lines(root / LAYOUT), *netlist_lines(root / NETLISTS)):
        digest.update(line.encode() + b"\n")
    return f"sha256:{digest.hexdigest()}"


if __name__ == "__main__":
    try:
        print(views_digest())
    except DigestError as error:
        sys.exit(f"digest: {error}")
