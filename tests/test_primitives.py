"""Layout primitives"""

import klayout.db as db
import pytest

from rapidports.layout import common, mos, tap, via
from rapidports.tech import sky130


def _layer(cell, name):
    return cell.layout().find_layer(*sky130.LAYERS[name])


def _labels(cell, name):
    index = cell.layout().find_layer(*sky130.LABELS[name])
    return sorted(shape.text.string for shape in cell.shapes(index).each() if shape.is_text())


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("fingers", [1, 2, 4])
def test_mos_draws_every_finger(kind, fingers):
    print(f"drawing {kind} with {fingers} fingers")
    cell = mos.mos(kind, 0.42, 0.15, fingers)
    gates = db.Region(cell.begin_shapes_rec(_layer(cell, "poly"))) & db.Region(cell.begin_shapes_rec(_layer(cell, "diff")))
    assert gates.count() == fingers
    for gate in gates.each():
        box = gate.bbox()
        assert (box.width(), box.height()) == (150, 420)
    assert set(_labels(cell, "met1")) == {"S", "D"}
    assert _labels(cell, "li") == ["G"]
    assert _layer(cell, "boundary") is not None
    assert (_layer(cell, "nwell") is not None) == (kind == "pfet")


@pytest.mark.parametrize("arguments, message", [
    (("nfet", 0.41, 0.15, 1), "below the model's 0.42"),
    (("pfet", 0.42, 0.145, 1), "below the model's 0.15"),
    (("nfet", 0.42, 0.15, 0), "at least 1"),
    (("nfet", 0.42, 0.15, 1.5), "whole number"),
    (("xfet", 0.42, 0.15, 1), "unknown device"),
])
def test_mos_refuses_bad_sizes(arguments, message):
    layout = common.new_layout()
    with pytest.raises(common.LayoutError, match=message):
        mos.mos(*arguments, layout=layout)
    assert layout.cells() == 0


def test_least_sizes_are_accepted():
    cell = mos.mos("nfet", 0.42, 0.15, 1)
    assert cell.name == "nfet_w0p42_l0p15_nf1"


def test_unknown_kit_writes_nothing():
    layout = common.new_layout()
    for call in (lambda: mos.mos("nfet", 0.42, 0.15, 1, kit="nokit", layout=layout),
                 lambda: via.stack("poly", "met1", kit="nokit", layout=layout),
                 lambda: tap.tap("n", 1.0, kit="nokit", layout=layout)):
        with pytest.raises(common.LayoutError, match="unknown kit 'nokit'"):
            call()
    assert layout.cells() == 0


@pytest.mark.parametrize("bottom, top, cuts", [
    ("ndiff", "li", ["licon"]),
    ("poly", "met1", ["licon", "mcon"]),
    ("pdiff", "met2", ["licon", "mcon", "via"]),
    ("li", "met2", ["mcon", "via"]),
])
def test_stacks_hold_each_cut(bottom, top, cuts):
    cell = via.stack(bottom, top, net="N")
    for cut in ("licon", "mcon", "via", "via2"):
        index = _layer(cell, cut)
        drawn = index is not None and not cell.bbox_per_layer(index).empty()
        assert drawn == (cut in cuts), cut
    assert _labels(cell, top) == ["N"]


def test_stack_cut_counts_follow_the_size():
    cell = via.stack("li", "met1", width=0.53, height=0.17)
    count = sum(1 for _ in cell.shapes(_layer(cell, "mcon")).each())
    # two mcons fit in 0.53 um: 2 x 0.17 + 0.19 spacing
    assert count == 2


@pytest.mark.parametrize("bottom, top, message", [
    ("met3", "met1", "unknown stack bottom"),
    ("met2", "met1", "not above"),
    ("poly", "poly", "unknown stack top"),
])
def test_stack_refuses_downward(bottom, top, message):
    layout = common.new_layout()
    with pytest.raises(common.LayoutError, match=message):
        via.stack(bottom, top, layout=layout)
    assert layout.cells() == 0


def test_tap_strips():
    ntap = tap.tap("n", 1.0)
    ptap = tap.tap("p", 1.0)
    assert _labels(ntap, "met1") == ["VDD"]
    assert _labels(ptap, "met1") == ["VSS"]
    assert _layer(ntap, "nwell") is not None
    with pytest.raises(common.LayoutError, match="at least"):
        tap.tap("p", 0.3)


def test_off_grid_value_is_refused():
    with pytest.raises(common.LayoutError, match="grid"):
        common.nm(0.0012)


def test_separate_gates_get_a_label_each():
    cell = mos.mos("nfet", 0.42, 0.15, 3, shared_gate=False)
    assert _labels(cell, "li") == ["G0", "G1", "G2"]
    heads = db.Region(cell.begin_shapes_rec(_layer(cell, "poly"))).merged()
    # three fingers stay three separate pieces of poly
    assert heads.count() == 3


def test_bottom_gate_end_turns_the_device_over():
    top = mos.mos("pfet", 0.42, 0.18, 2)
    bottom = mos.mos("pfet", 0.42, 0.18, 2, gate_end="bottom")
    assert bottom.bbox().top == 420 - top.bbox().bottom
    assert bottom.bbox().bottom == 420 - top.bbox().top


def test_unknown_gate_end_is_refused():
    layout = common.new_layout()
    with pytest.raises(common.LayoutError, match="top or bottom"):
        mos.mos("nfet", 0.42, 0.15, 1, gate_end="both", layout=layout)
    assert layout.cells() == 0
