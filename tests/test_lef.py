"""LEF abstracts of a block"""

import klayout.db as db
import pytest

from rapidports.layout.common import new_layout
from rapidports.regfile import block
from rapidports.tech import sky130
from rapidports.views import lef


def toy(labels, outline=True):
    """A 10 x 10 um cell with a metal 3 bar and a metal 1 bar, and labels [(layer, text, x, y)] in um."""
    layout = new_layout()
    cell = layout.create_cell("toy")
    draw = lambda name: layout.layer(*sky130.LAYERS[name])
    if outline:
        cell.shapes(draw("boundary")).insert(db.Box(0, 0, 10000, 10000))
    cell.shapes(draw("met3")).insert(db.Box(0, 1000, 3000, 1500))
    cell.shapes(draw("met3")).insert(db.Box(5000, 5000, 9000, 5500))
    cell.shapes(draw("met1")).insert(db.Box(0, 8000, 3000, 8500))
    for name, text, x, y in labels:
        cell.shapes(layout.layer(*sky130.LABELS[name])).insert(db.Text(text, db.Trans(db.Point(int(x * 1000), int(y * 1000)))))
    return cell


def test_a_block_has_its_pins_on_metal_3_and_every_other_shape_in_obs():
    text = lef.block_lef(toy([("met3", "A", 0.2, 1.2)]), ["A"], directions={"A": "INPUT"})
    assert "  CLASS BLOCK ;" in text and "SITE" not in text and "SYMMETRY" not in text
    assert "  SIZE 10.000 BY 10.000 ;" in text
    pin = text[text.index("  PIN A"):text.index("  END A")]
    assert "DIRECTION INPUT ;" in pin and "LAYER met3 ;" in pin and "RECT 0.000 1.000 3.000 1.500 ;" in pin
    obs = text[text.index("  OBS"):]
    assert "LAYER met3 ;" in obs and "RECT 5.000 5.000 9.000 5.500 ;" in obs
    assert "LAYER met1 ;" in obs and "RECT 0.000 8.000 3.000 8.500 ;" in obs


def test_a_block_pin_labelled_on_metal_1_only_is_missing():
    with pytest.raises(lef.LefError, match="no labelled metal for A"):
        lef.block_lef(toy([("met1", "A", 0.2, 8.2)]), ["A"])


def test_two_labels_on_one_shape_fail():
    with pytest.raises(lef.LefError, match="holds the labels A, B"):
        lef.block_lef(toy([("met3", "A", 0.2, 1.2), ("met3", "B", 2.0, 1.2)]), ["A", "B"])


def test_a_block_without_an_outline_fails():
    with pytest.raises(lef.LefError, match="no outline"):
        lef.block_lef(toy([("met3", "A", 0.2, 1.2)], outline=False), ["A"])


def test_the_block_abstract_of_rf_8x8():
    layout = new_layout()
    cell = block.block_cell(8, 8, layout)
    ports = block.block_ports(8, 8)
    text = lef.block_lef(cell, ports, directions=block.directions())
    assert "  SIZE 70.460 BY 59.110 ;" in text
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == ports
    for port in ports:
        pin = text[text.index(f"  PIN {port}\n"):text.index(f"  END {port}\n")]
        assert pin.count("LAYER ") == 1 and "LAYER met3 ;" in pin, port
    assert "DIRECTION OUTPUT TRISTATE ;" in text[text.index("  PIN QA[0]\n"):text.index("  END QA[0]\n")]
    assert "USE POWER ;" in text[text.index("  PIN VDD\n"):text.index("  END VDD\n")]
    obs = text[text.index("  OBS"):]
    for layer in ("li1", "met1", "met2", "met3"):
        assert f"LAYER {layer} ;" in obs, layer
