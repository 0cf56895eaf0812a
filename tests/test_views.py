"""The ports of rf_8x8 agree across its views"""

import re
from pathlib import Path

from test_slice import top_labels

from rapidports.layout.common import new_layout
from rapidports.regfile import block
from rapidports.views import lef

ROOT = Path(__file__).resolve().parent.parent
PORTS = block.block_ports(8, 8)


def symbol_ports(path):
    """The pins of an xschem symbol in the order of its B 5 lines, with their directions."""
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            name = re.search(r"name=(\S+)", line)[1]
            found.append((name, re.search(r"dir=(\w+)", line)[1]))
    return found


def schematic_pins(path):
    """The pin labels of an xschem schematic in the order they are placed."""
    found = []
    for line in path.read_text().splitlines():
        kind = re.match(r"C \{devices/(ipin|opin|iopin)\.sym\}", line)
        if kind:
            found.append(re.search(r"lab=([^ }]+)", line)[1])
    return found


def test_symbol_ports_and_directions():
    found = symbol_ports(ROOT / "xschem" / "rf_8x8.sym")
    assert [name for name, _ in found] == PORTS
    for name, direction in found:
        expected = {"INPUT": "in", "OUTPUT TRISTATE": "out", "INOUT": "inout"}[block.directions()[name]]
        assert direction == expected, name


def test_schematic_pins_match_the_symbol():
    assert schematic_pins(ROOT / "xschem" / "rf_8x8.sch") == PORTS


def test_layout_labels_every_port_once_and_nothing_else_in_its_top_cell():
    layout = new_layout()
    cell = block.block_cell(8, 8, layout)
    found = top_labels(cell)
    assert set(found) == set(PORTS)
    assert all(len(places) == 1 for places in found.values())


def test_lef_pins_in_the_symbol_order():
    layout = new_layout()
    cell = block.block_cell(8, 8, layout)
    text = lef.block_lef(cell, PORTS, directions=block.directions())
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == PORTS


def test_a_swapped_symbol_is_caught(tmp_path):
    text = (ROOT / "xschem" / "rf_8x8.sym").read_text()
    swapped = text.replace("name=QA[0]", "name=SWAP").replace("name=QA[1]", "name=QA[0]").replace("name=SWAP", "name=QA[1]")
    path = tmp_path / "swapped.sym"
    path.write_text(swapped)
    assert [name for name, _ in symbol_ports(path)] != PORTS
