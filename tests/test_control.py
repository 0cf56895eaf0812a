"""Control cell"""

from pathlib import Path

import klayout.db as db
import pytest

from rapidports.layout.common import boundary_box, new_layout
from rapidports.regfile import build, control
from rapidports.tech import sky130

LABEL_LAYERS = {purpose: layer for layer, purpose in sky130.LABELS.items()}
READ_LINES = {"PCA_N": 2720, "OEA": 5440, "OEA_N": 6800, "PCB_N": 14280, "OEB": 17000, "OEB_N": 18360}
WIDTH = 23120
HEIGHT = 23190


@pytest.fixture(scope="module")
def cell():
    return control.control_cell(new_layout())


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*sky130.LAYERS[name]))).merged()


def top_labels(cell):
    """Texts drawn in the cell itself, as {name: [(layer, x, y)]}."""
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = LABEL_LAYERS.get((info.layer, info.datatype))
        if layer is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((layer, shape.text.x, shape.text.y))
    return found


def test_outline(cell):
    assert boundary_box(cell) == db.Box(0, 0, WIDTH, HEIGHT)


def test_port_labels(cell):
    labels = top_labels(cell)
    assert set(labels) == set(control.PORTS)

    # one label for each piece: the edge tracks and the rails come in several
    pieces = {"REN": 2, "CLK2B": 3, "VDD": 3, "VSS": 4}
    metal_1 = {"REN", "WEN", "CLK2B", "VDD", "VSS"}
    for net in control.PORTS:
        found = labels[net]
        assert len(found) == pieces.get(net, 1), net
        assert {layer for layer, _, _ in found} == {"met1" if net in metal_1 else "met2"}, net


def test_read_port_lines(cell):
    edge = region(cell, "met2") & db.Region(db.Box(0, HEIGHT - 5, WIDTH, HEIGHT))
    lines = sorted(polygon.bbox() for polygon in edge.merged().each())
    centres = {(box.left + box.right) // 2: box.width() for box in lines}
    for net, x in READ_LINES.items():
        assert centres.get(x) == 260, net

    # the slice lines keep two sites from the read port lines and from each other
    xs = sorted(centres)
    assert all(high - low >= 680 for low, high in zip(xs, xs[1:]))


def test_gate_lengths(cell):
    gates = region(cell, "poly") & region(cell, "diff")
    pfets = gates & region(cell, "psdm")
    nfets = gates - region(cell, "psdm")
    assert {polygon.bbox().width() for polygon in pfets.each()} == {180}
    assert {polygon.bbox().width() for polygon in nfets.each()} == {150}
    assert all(size.l == 0.18 for size in (control.GATE_P, control.DRIVER_P))


def test_device_count(cell):
    # every transistor of the schematic is one gate over diffusion
    schematic = Path(__file__).resolve().parents[1] / "xschem" / "rf_control.sch"
    devices = sum(line.startswith("C {sky130_fd_pr/") for line in schematic.read_text().splitlines())
    gates = region(cell, "poly") & region(cell, "diff")
    assert gates.count() == devices == 69


def test_build(tmp_path):
    build.main(["gds", str(tmp_path), "rf_control"])
    assert (tmp_path / "rf_control.gds").is_file()
