"""Write the register file cells"""

import argparse
import sys
from pathlib import Path

from rapidports.layout.common import LayoutError, boundary_box, new_layout
from rapidports.regfile import array, bitcell, block, control, decoder, ports
from rapidports.views import lef

CELLS = {
    "rf_bitcell": bitcell.bitcell,
    "rf_tap": bitcell.tap,
    "rf_write_port": ports.write_port,
    "rf_read_port_a": lambda layout: ports.read_port("A", layout=layout),
    "rf_read_port_b": lambda layout: ports.read_port("B", layout=layout),
    "rf_slice_8": lambda layout: array.slice_cell(8, layout),
    "rf_array_8x8": lambda layout: array.array_cell(8, 8, layout),
    "rf_decoder_8": lambda layout: decoder.decoder_cell(8, layout),
    "rf_control": control.control_cell,
    "rf_8x8": lambda layout: block.block_cell(8, 8, layout),
}
PORTS = {"rf_bitcell": bitcell.PORTS, "rf_tap": bitcell.TAP_PORTS}
DIRECTIONS = {"WWL": "INPUT", "RWLA": "INPUT", "RWLB": "INPUT"}
BLOCKS = {"rf_8x8": lambda: block.block_ports(8, 8)}


def write_gds(name, folder):
    layout = new_layout()
    cell = CELLS[name](layout=layout)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return layout, cell, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write register file layouts and abstracts")
    parser.add_argument("view", choices=["gds", "lef", "site"])
    parser.add_argument("folder", type=Path)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.cells if name not in CELLS]
    if unknown:
        sys.exit(f"build: unknown cells {', '.join(unknown)}")
    try:
        if arguments.view == "gds":
            for name in arguments.cells:
                _, cell, path = write_gds(name, arguments.folder)
                box = boundary_box(cell)
                print(f"build: wrote {path} ({box.width() / 1000:.3f} x {box.height() / 1000:.3f} um)")
            return
        arguments.folder.mkdir(parents=True, exist_ok=True)
        if arguments.view == "site":
            width, height = bitcell.site_size()
            site = arguments.folder / f"{bitcell.SITE}.lef"
            site.write_text(lef.site_lef(bitcell.SITE, width, height))
            print(f"build: wrote {site}")
            return
        for name in arguments.cells:
            layout = new_layout()
            cell = CELLS[name](layout=layout)
            path = arguments.folder / f"{name}.lef"
            if name in BLOCKS:
                path.write_text(lef.block_lef(cell, BLOCKS[name](), directions=block.directions()))
            else:
                path.write_text(lef.cell_lef(cell, bitcell.SITE, PORTS[name], directions=DIRECTIONS))
            print(f"build: wrote {path}")
    except (LayoutError, lef.LefError) as error:
        sys.exit(f"build: {error}")


if __name__ == "__main__":
    main()
