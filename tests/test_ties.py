"""Tap tie check"""

import klayout.db as db
import pytest

from rapidports.layout import ties
from rapidports.layout.common import new_layout
from rapidports.regfile import bitcell
from rapidports.tech import sky130


def _write(tmp_path, edit=None):
    layout = new_layout()
    cell = bitcell.tap(layout=layout)
    if edit:
        edit(layout, cell)
    path = tmp_path / "rf_tap.gds"
    layout.write(str(path))
    return path


def _layer(layout, name):
    return layout.layer(*sky130.LAYERS[name])


def test_clean_tap_passes(tmp_path):
    print("checking the drawn rf_tap")
    assert ties.check_taps(_write(tmp_path)) == []


def test_swapped_rail_labels_fail(tmp_path):
    def swap(layout, cell):
        labels = _layout_labels(layout, cell)
        for shape in labels:
            text = shape.text
            text.string = {"VDD": "VSS", "VSS": "VDD"}.get(text.string, text.string)
            shape.text = text

    problems = ties.check_taps(_write(tmp_path, swap))
    assert any("n tap" in problem and "does not reach VDD" in problem for problem in problems)
    assert any("p tap" in problem and "does not reach VSS" in problem for problem in problems)


def _layout_labels(layout, cell):
    layer = layout.layer(*sky130.LABELS["met1"])
    return [shape for shape in cell.shapes(layer).each() if shape.is_text()]


def test_missing_mcon_leaves_tap_open(tmp_path):
    def drop_upper_mcon(layout, cell):
        shapes = cell.shapes(_layer(layout, "mcon"))
        top = max(shapes.each(), key=lambda shape: shape.bbox().top)
        shapes.erase(top)

    problems = ties.check_taps(_write(tmp_path, drop_upper_mcon))
    assert problems == [problems[0]] and "n tap" in problems[0] and "does not reach VDD" in problems[0]


def test_shorted_rails_fail(tmp_path):
    def short(layout, cell):
        box = cell.bbox()
        cell.shapes(_layer(layout, "met1")).insert(db.Box(0, 0, 200, box.top))

    problems = ties.check_taps(_write(tmp_path, short))
    assert any("shorted" in problem for problem in problems)


def test_gate_in_tap_fails(tmp_path):
    def gate(layout, cell):
        cell.shapes(_layer(layout, "diff")).insert(db.Box(100, 3000, 600, 3420))
        cell.shapes(_layer(layout, "poly")).insert(db.Box(300, 2800, 450, 3600))

    problems = ties.check_taps(_write(tmp_path, gate))
    assert any("gates in a tap cell" in problem for problem in problems)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ties.TieError, match="no layout"):
        ties.check_taps(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    with pytest.raises(ties.TieError):
        ties.check_taps(garbled)


def test_command_fails_on_a_bad_cell(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        ties.main([str(tmp_path / "absent.gds")])
    assert stop.value.code == 1
    assert "FAIL" in capsys.readouterr().out
