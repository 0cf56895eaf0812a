"""Tests of the clock gap post script"""

import numpy as np
import pytest

from rapidports.measure import clock_gap
from rapidports.measure.wrdata import MeasureError

VDD = 1.8
STEP = 0.01
FALL, GAP = 3.5625, 0.4


def run(stored=None, latched=None, gap=GAP, clk1_pulses=1):
    """Columns of a clean run, with the end levels of some bits moved: {bit: volts}."""
    time = np.arange(0.0, 7.0, STEP)
    data = {"time": time * 1e-9, "supply": np.full_like(time, VDD)}
    data["clk2"] = np.interp(time, [0, 1.0, 1.1, FALL - 0.05, FALL + 0.05], [0, 0, VDD, VDD, 0])
    rise = FALL + gap
    points = [(0, 0)]
    for number in range(clk1_pulses):
        start = rise + 1.7 * number
        points += [(start - 0.05, 0), (start + 0.05, VDD), (start + 1.5, VDD), (start + 1.6, 0)]
    data["clk1"] = np.interp(time, *zip(*points))
    data["wwl"] = np.interp(time, [0, 1.5, 1.6, FALL + 0.3, FALL + 0.8], [0, 0, VDD, VDD, 0])
    for bit in range(8):
        value = clock_gap.WRITTEN >> bit & 1
        data[f"q{bit}"] = np.interp(time, [0, 1.8, 2.2], [(1 - value) * VDD, (1 - value) * VDD, value * VDD])
        data[f"d{bit}"] = np.interp(time, [0, rise + 0.2, rise + 0.4], [value * VDD, value * VDD, (1 - value) * VDD])
    for bit, volts in (stored or {}).items():
        data[f"q{bit}"][-5:] = volts
    for bit, volts in (latched or {}).items():
        data[f"d{bit}"][-5:] = volts
    return data


def test_a_clean_run():
    figures, notes = clock_gap.judge(run())
    assert figures["write_errors"] == 0 and figures["latch_errors"] == 0
    assert figures["gap_ns"] == pytest.approx(GAP, abs=0.01)
    assert figures["wwl_at_clk1_pct"] == pytest.approx(100 * (1 - (GAP - 0.3) / 0.5), abs=1)
    assert notes == []


# Bit 0 of 0x55 is a 1 and bit 1 a 0
@pytest.mark.parametrize("bit, fraction, errors", [(0, 0.901, 0), (0, 0.899, 1), (1, 0.099, 0), (1, 0.101, 1)])
def test_a_stored_bit_just_past_its_level(bit, fraction, errors):
    figures, notes = clock_gap.judge(run(stored={bit: fraction * VDD}))
    assert figures["write_errors"] == errors
    assert len(notes) == errors


@pytest.mark.parametrize("bit, fraction, errors", [(0, 0.099, 0), (0, 0.101, 1), (1, 0.901, 0), (1, 0.899, 1)])
def test_a_latch_that_did_not_take_the_opposite_word(bit, fraction, errors):
    figures, _ = clock_gap.judge(run(latched={bit: fraction * VDD}))
    assert figures["latch_errors"] == errors


def test_a_second_clk1_fails():
    with pytest.raises(MeasureError, match="clk1 rises 2 times"):
        clock_gap.judge(run(clk1_pulses=2))


def test_no_clk1_fails():
    with pytest.raises(MeasureError, match="clk1 rises 0 times"):
        clock_gap.judge(run(clk1_pulses=0))


def test_a_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't be read"):
        clock_gap.measure(tmp_path)


def test_a_data_file_without_a_column_fails(tmp_path):
    data = run()
    names = [name for name in data if name != "d7"]
    rows = np.column_stack([data[name] for name in names])
    (tmp_path / "clock_gap.dat").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")
    with pytest.raises(MeasureError, match="names no column d7"):
        clock_gap.measure(tmp_path)


def test_arguments_are_refused():
    assert clock_gap.main(["extra"]) == 2


def test_deck_is_current():
    import importlib.util
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("clock_gap_deck", root / "benches" / "clock_gap_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (root / module.DECK).read_text() == module.deck(), "run .venv/bin/python benches/clock_gap_deck.py"
    written = next(line for line in module.deck().splitlines() if line.startswith("wrdata ")).split()
    assert written[:2] == ["wrdata", "clock_gap.dat"]
    assert {"supply", "clk1", "clk2", "wwl", *(f"q{bit}" for bit in range(8)), *(f"d{bit}" for bit in range(8))} == set(written[2:])
