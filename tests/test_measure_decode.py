"""Decode bench and post script"""

import importlib.util
import os
import re
import subprocess
import sys

import numpy as np
import postrun
import pytest

from rapidports.measure import decode
from rapidports.measure.wrdata import MeasureError

ROOT = postrun.ROOT
CASES = postrun.CASES
figures = postrun.figures
NAMES = ["decode_checked", "decode_errors", "fall_delay_ns", "rise_delay_ns", "unselected_wl_peak_pct"]
TABLE = ROOT / "benches" / "decode_cycles.csv"
HEADER = "cycle,rw,rfen,ada,adb,apply_ns\n"

# Max of the decode.unselected_wl_peak_pct row
PEAK_LIMIT = 10


def post(case, *arguments):
    folder = CASES / case
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    table = arguments or (str(folder / "cycles.csv"),)
    return subprocess.run([sys.executable, "-m", "rapidports.measure.decode", *table], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def deck_script():
    spec = importlib.util.spec_from_file_location("decode_deck", ROOT / "benches" / "decode_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_hand_calculation():
    # The cases sample every 10 ps across an edge and every 500 ps elsewhere.
    # In cycle 1 clk2 rises from 14.000 to 14.125 ns and crosses half the supply at 14.0625 ns.
    #   WWL[6] rises from 14.250 to 14.375 ns, so it crosses half at 14.3125 ns, between the
    #   samples at 14.31 and 14.32 ns, and the rise delay is 14.3125 - 14.0625 = 0.250 ns.
    # clk2 falls from 18.000 to 18.125 ns and crosses half at 18.0625 ns.
    #   WWL[6] falls from 18.250 to 18.375 ns and passes 10% at 18.250 + 0.9 * 0.125 = 18.3625 ns,
    #   so the fall delay is 18.3625 - 18.0625 = 0.300 ns.
    # RWLA[2] and RWLB[5] in cycle 0 trail clk2 by 0.200 ns rising and 0.250 ns falling, and
    # cycle 2 has rfen low.
    done = post("decode_hand")
    found = figures(done)
    assert found["rise_delay_ns"] == pytest.approx(0.250, abs=0.001)
    assert found["fall_delay_ns"] == pytest.approx(0.300, abs=0.001)
    assert found["decode_checked"] == 3
    assert found["decode_errors"] == 0
    assert found["unselected_wl_peak_pct"] == pytest.approx(0.0, abs=0.001)
    assert "WWL[6] in cycle 1 sets rise_delay_ns, it crosses half the supply 0.250 ns after clk2 rises" in done.stderr
    assert "WWL[6] in cycle 1 sets fall_delay_ns" in done.stderr


@pytest.mark.parametrize("case, expected, passes", [("decode_peak_10_1", 10.1, False), ("decode_peak_9_9", 9.9, True)])
def test_peak_next_to_the_limit(case, expected, passes):
    done = post(case)
    found = figures(done)
    assert found["unselected_wl_peak_pct"] == pytest.approx(expected, abs=0.001)
    assert (found["unselected_wl_peak_pct"] <= PEAK_LIMIT) == passes
    assert found["decode_errors"] == 0
    assert "RWLB[2] in cycle 1 sets unselected_wl_peak_pct" in done.stderr


@pytest.mark.parametrize("case, setting, other", [
    ("decode_peak_first", "WWL[3] in cycle 0", "RWLA[5] in cycle 1"),
    ("decode_peak_second", "RWLA[5] in cycle 1", "WWL[3] in cycle 0"),
])
def test_larger_peak_sets_the_figure(case, setting, other):
    # One wordline peaks at 30% and the other at 20% of the supply.
    done = post(case)
    found = figures(done)
    assert found["unselected_wl_peak_pct"] == pytest.approx(30.0, abs=0.001)
    assert found["decode_errors"] == 0
    assert f"{setting} sets unselected_wl_peak_pct, it peaks at 30.0% of the supply" in done.stderr
    assert f"{other} sets" not in done.stderr


@pytest.mark.parametrize("case, slower_rise, slower_fall", [
    ("decode_slow_rise_a", "RWLA[2]", "RWLB[5]"),
    ("decode_slow_rise_b", "RWLB[5]", "RWLA[2]"),
])
def test_greater_delay_sets_the_figure(case, slower_rise, slower_fall):
    # One wordline rises 100 ps late and the other falls 100 ps late, on 0.200 and 0.250 ns.
    done = post(case)
    found = figures(done)
    assert found["rise_delay_ns"] == pytest.approx(0.300, abs=0.001)
    assert found["fall_delay_ns"] == pytest.approx(0.350, abs=0.001)
    assert found["decode_errors"] == 0
    assert f"{slower_rise} in cycle 0 sets rise_delay_ns" in done.stderr
    assert f"{slower_fall} in cycle 0 sets fall_delay_ns" in done.stderr


def test_wrong_word_raised():
    done = post("decode_wrong_word")
    found = figures(done)
    assert found["decode_errors"] == 2
    assert found["unselected_wl_peak_pct"] == pytest.approx(100.0, abs=0.001)
    assert found["rise_delay_ns"] == pytest.approx(0.200, abs=0.001)
    assert found["fall_delay_ns"] == pytest.approx(0.250, abs=0.001)
    assert "cycle 0: RWLA[2] does not rise, it peaks at 0.0% of the supply" in done.stderr
    assert "cycle 0: RWLA[3] rises to 100.0% of the supply without being addressed" in done.stderr


def test_wordline_that_does_not_fall():
    done = post("decode_no_fall")
    found = figures(done)
    assert found["decode_errors"] == 1
    assert found["fall_delay_ns"] == pytest.approx(0.250, abs=0.001)
    assert "cycle 1: RWLB[0] does not fall before the cycle ends" in done.stderr


def test_only_figures_on_stdout():
    done = post("decode_hand")
    assert sorted(figures(done)) == NAMES
    assert "decode: reading" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("decode_missing", "decode.dat: can't be read"),
    ("decode_garbled", "decode.dat, line 9: a field is not a number"),
    ("decode_header", "decode.dat: the header names no column rwlb7"),
    ("decode_bad_address", "cycles.csv, line 3: ada is 8, where an address runs from 0 to 7"),
    ("decode_short", "decode.dat ends at 15.000 ns, before cycle 1 ends at 20.000 ns"),
    ("decode_no_clock", "cycle 1: clk2 crosses half the supply rising 0 and falling 0 times"),
])
def test_bad_data_fails(case, message):
    done = post(case)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_table_argument_is_needed():
    done = subprocess.run([sys.executable, "-m", "rapidports.measure.decode"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "usage" in done.stderr


@pytest.mark.parametrize("rows, message", [
    ("", "the table is empty"),
    (HEADER, "the table holds no cycle"),
    ("cycle,rw,rfen,ada,adb\n0,0,1,0,7\n", "the header reads cycle,rw,rfen,ada,adb, where"),
    (HEADER + "0,0,1,0\n", "line 2: 4 fields where the header has 6"),
    (HEADER + "0,0,1,x,7,9.0\n", "line 2: ada is 'x', which is not a whole number"),
    (HEADER + "0,0,1,1.5,7,9.0\n", "line 2: ada is '1.5', which is not a whole number"),
    (HEADER + "0,2,1,0,7,9.0\n", "line 2: rw is 2, where 0 or 1 is expected"),
    (HEADER + "0,0,3,0,7,9.0\n", "line 2: rfen is 3, where 0 or 1 is expected"),
    (HEADER + "0,0,1,0,-1,9.0\n", "line 2: adb is -1, where an address runs from 0 to 7"),
    (HEADER + "0,0,1,0,7,soon\n", "line 2: apply_ns is 'soon', which is not a number"),
    (HEADER + "0,0,1,0,7,nan\n", "line 2: apply_ns is 'nan', which is not a number"),
    (HEADER + "-1,0,1,0,7,9.0\n", "line 2: cycle is -1, where cycles count from 0"),
    (HEADER + "0,0,1,0,7,9.0\n1,0,1,1,6,9.0\n1,0,1,2,5,9.0\n", "cycle 1 is listed twice"),
    (HEADER + "0,0,1,0,7,9.0\n2,0,1,1,6,9.0\n1,0,1,2,5,9.0\n", "cycle 1 follows cycle 2"),
    (HEADER + "0,0,1,0,7,9.0\n2,0,1,1,6,9.0\n", "cycle 1 is missing"),
    (HEADER + "1,0,1,0,7,9.0\n", "cycle 0 is missing"),
])
def test_bad_table_fails(tmp_path, rows, message):
    path = tmp_path / "cycles.csv"
    path.write_text(rows)
    with pytest.raises(MeasureError, match=re.escape(message)):
        decode.cycles(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="cycles.csv: can't be read"):
        decode.cycles(tmp_path / "cycles.csv")


def test_table_without_an_enabled_cycle_fails(tmp_path):
    path = tmp_path / "cycles.csv"
    path.write_text(HEADER + "0,0,0,0,7,9.0\n1,1,0,1,1,9.0\n")
    with pytest.raises(MeasureError, match="no cycle enables a wordline"):
        decode.measure(tmp_path, path)


def test_crossing_on_a_sample():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.9, 1.8, 0.0])
    assert decode.crossings(time, values, 0.9, True) == pytest.approx([1.0])
    assert decode.crossings(time, values, 0.9, False) == pytest.approx([2.5])


def test_bench_table_reaches_every_wordline():
    cycles = decode.cycles(TABLE)
    assert len(cycles) == 36
    assert {name for cycle in cycles for name in decode.addressed(cycle)} == set(decode.WORDLINES)
    assert [cycle.number for cycle in cycles if cycle.apply_ns != 9.0] == [33, 35]
    assert all(cycle.apply_ns == pytest.approx(8.2) for cycle in cycles if cycle.apply_ns != 9.0)


def test_deck_is_current():
    script = deck_script()
    expected = script.deck(decode.cycles(ROOT / script.TABLE))
    assert (ROOT / script.DECK).read_text() == expected, "run .venv/bin/python benches/decode_deck.py"


def test_deck_writes_the_columns_the_post_script_reads():
    lines = (ROOT / "benches" / "decode.sp").read_text().splitlines()
    written = next(line for line in lines if line.startswith("wrdata ")).split()
    assert written[:2] == ["wrdata", "decode.dat"]
    assert written[2:] == [decode.SUPPLY, decode.CLOCK, *decode.WORDLINES]
    assert "let supply = v(vdd)" in lines


def test_deck_refuses_crowded_changes():
    script = deck_script()
    cycles = [decode.Cycle(0, 0, 1, 0, 7, 9.0), decode.Cycle(1, 0, 1, 1, 6, 9.0), decode.Cycle(2, 0, 1, 2, 5, -0.9)]
    with pytest.raises(MeasureError, match="the inputs of cycle 2 change at 9.1 ns"):
        script.deck(cycles)
