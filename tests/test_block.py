"""The whole block"""

import klayout.db as db
import pytest
from test_slice import top_labels

from rapidports.layout import rules
from rapidports.layout.common import boundary_box, new_layout
from rapidports.regfile import block
from rapidports.tech import sky130


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    layout = new_layout()
    cell = block.block_cell(8, 8, layout)
    path = tmp_path_factory.mktemp("block") / "rf_8x8.gds"
    layout.write(str(path))
    return layout, cell, path


def test_every_port_is_one_metal_3_pin_on_its_edge(built):
    _, cell, _ = built
    box = boundary_box(cell)
    found = top_labels(cell)
    near = 500
    for port in block.block_ports(8, 8):
        places = found.get(port, [])
        assert len(places) == 1, port
        layer, x, y = places[0]
        assert layer == "met3", port
        name = port.split("[")[0]
        if name in ("MD", "Y"):
            assert x < box.left + near, port
        elif name in ("QA", "QB"):
            assert x > box.right - near, port
        elif name in ("VDD", "VSS"):
            assert y > box.top - near, port
        else:
            assert y < box.bottom + near, port
    assert set(found) == set(block.block_ports(8, 8))


def test_data_pins_keep_slice_pitch(built):
    # Each slice's pins sit in its own band, so a pin's slice follows from its height.
    _, cell, _ = built
    found = top_labels(cell)
    for name in ("MD", "Y", "QA", "QB"):
        ys = [found[f"{name}[{bit}]"][0][2] for bit in range(8)]
        assert ys == sorted(ys), name
        steps = {ys[bit + 2] - ys[bit] for bit in range(6)}
        assert steps == {2 * 3865}, name


def test_block_size_and_core_place(built):
    _, cell, _ = built
    box = boundary_box(cell)
    assert (box.width(), box.height()) == (70460, 59110)
    (core,) = list(cell.each_inst())
    assert core.cell.name == "rf_core_8x8"
    assert core.trans.disp == db.Vector(round(block.MARGIN_SIDE * 1000), round(block.MARGIN_BOTTOM * 1000))


def test_block_passes_the_layout_check_with_its_ring(built):
    _, _, path = built
    report = rules.check(path, slices=8, ring=True)
    assert report.passed, report.lines()
    assert report.ring is not None


def test_every_side_well_gets_an_n_plus_strip():
    # Five wells meet the left edge (the decoder's address rows and the four slice pairs)
    # and seven the right edge (the control cell's rows and the four slice pairs).
    layout = new_layout()
    drawn = block.Block(8, 8, layout, "sky130")
    assert drawn.strips() == 12


def test_rails_alternate_from_vss(built):
    layout = new_layout()
    drawn = block.Block(8, 8, layout, "sky130")
    nets = [net for net, _, _ in drawn.rails]
    assert nets[0] == nets[-1] == "VSS"
    assert all(first != second for first, second in zip(nets, nets[1:]))
    assert len(nets) == 15
