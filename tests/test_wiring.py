"""Wiring check of cells with no device"""

import klayout.db as db
import pytest

from rapidports.layout import tap, ties, via
from rapidports.layout.common import new_layout
from rapidports.tech import sky130


def _write(tmp_path, cell, name="cell.gds"):
    path = tmp_path / name
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    cell.layout().write(str(path), options)
    return path


def _pair(kind, first, second, gap=3.0):
    layout = new_layout()
    strip = tap.tap(kind, 1.0, layout=layout)
    labels = layout.layer(*sky130.LABELS["met1"])
    strip.shapes(labels).clear()
    top = layout.create_cell("pair")
    for index, name in enumerate((first, second)):
        x = round(index * gap * 1000)
        top.insert(db.CellInstArray(strip.cell_index(), db.Trans(x, 0)))
        top.shapes(labels).insert(db.Text(name, x + 500, 140))
    return top


def test_clean_stacks_and_strips_pass(tmp_path):
    for bottom, top in (("poly", "met1"), ("li", "met2"), ("poly", "met3")):
        print(f"checking a stack from {bottom} to {top}")
        assert ties.check_wiring(_write(tmp_path, via.stack(bottom, top, net="N"))) == []
    assert ties.check_wiring(_write(tmp_path, tap.tap("n", 2.0))) == []


def test_stack_missing_a_via_fails(tmp_path):
    cell = via.stack("poly", "met2", net="N")
    cell.shapes(cell.layout().find_layer(*sky130.LAYERS["via"])).clear()
    problems = ties.check_wiring(_write(tmp_path, cell))
    assert any("reaches no label" in problem for problem in problems)


def test_two_names_on_one_net_fail(tmp_path):
    cell = via.stack("li", "met1", net="N")
    cell.shapes(cell.layout().find_layer(*sky130.LABELS["met1"])).insert(db.Text("M", 85, 85))
    problems = ties.check_wiring(_write(tmp_path, cell))
    assert problems == ["one net holds the labels M, N"]


def test_one_name_on_two_well_taps_fails_but_substrate_joins(tmp_path):
    print("checking two n taps in separate wells under one name")
    problems = ties.check_wiring(_write(tmp_path, _pair("n", "VDD", "VDD")))
    assert problems == ["the labels VDD lie on 2 nets that are not joined"]
    print("checking two p taps in the substrate under one name")
    assert ties.check_wiring(_write(tmp_path, _pair("p", "VSS", "VSS"), "p.gds")) == []
    assert ties.check_wiring(_write(tmp_path, _pair("n", "VDD_0", "VDD_1"), "n.gds")) == []


def test_unlabelled_cell_fails(tmp_path):
    cell = via.stack("li", "met1")
    problems = ties.check_wiring(_write(tmp_path, cell))
    assert "no label names a net" in problems


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ties.TieError, match="no layout"):
        ties.check_wiring(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout")
    with pytest.raises(ties.TieError):
        ties.check_wiring(garbled)
    with pytest.raises(SystemExit) as stop:
        ties.wiring_main([str(tmp_path / "absent.gds")])
    assert stop.value.code == 1
