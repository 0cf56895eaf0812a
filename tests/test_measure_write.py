"""Write completion bench and post script"""

import importlib.util
import os
import re
import subprocess
import sys

import postrun
import pytest

from rapidports.measure import write
from rapidports.measure.wrdata import MeasureError

ROOT = postrun.ROOT
CASES = postrun.CASES
figures = postrun.figures
NAMES = ["read_wl_peak_pct", "unselected_wwl_peak_pct", "write_0_ns", "write_1_ns", "write_completion_ns",
         "write_errors", "writes_timed"]
HEADER = "evaluation,word,bit,value\n"

# The project's own limit for a wordline that must stay low, as in decode.unselected_wl_peak_pct
PEAK_LIMIT = 10


def post(case, *arguments):
    print(f"write: post script on {case}")
    folder = CASES / case
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    table = arguments or (str(folder / "cells.csv"),)
    return subprocess.run([sys.executable, "-m", "rapidports.measure.write", *table], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def deck_script():
    spec = importlib.util.spec_from_file_location("write_deck", ROOT / "benches" / "write_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def preloads():
    """{node: level} of the .ic lines of benches/write.sp."""
    text = (ROOT / "benches" / "write.sp").read_text()
    found = {}
    for line in text.splitlines():
        if line.startswith(".ic "):
            for node, level in re.findall(r"v\(([^)]+)\)=(\S+)", line):
                assert node not in found, f"{node} is preloaded twice"
                found[node] = level
    return found


def test_hand_calculation():
    # The cases sample every 10 ps across an edge and every 500 ps elsewhere.
    # clk2 rises from 1.000 to 1.125 ns and from 11.000 to 11.125 ns. WWL[0] rises from 1.25 to
    # 1.35 ns and WWL[7] from 11.25 to 11.35 ns, so they cross half the supply at 1.30 and 11.30 ns.
    # A node reaches its rail 90% of the way along its ramp, within 10% of the supply.
    #   word 0 bit 0, write 1: q rises over 1.40-1.60 ns and arrives at 1.40 + 0.9 * 0.20 = 1.58 ns,
    #     qb falls over 1.35-1.55 ns and arrives at 1.53 ns, so 1.58 - 1.30 = 0.280 ns.
    #   word 0 bit 7, write 0: q falls over 1.35-1.45 ns (1.44 ns), qb rises over 1.40-1.80 ns
    #     (1.40 + 0.9 * 0.40 = 1.76 ns), so 1.76 - 1.30 = 0.460 ns.
    #   word 7 bit 0, write 0: q over 11.40-11.60 ns (11.58 ns), qb over 11.45-11.65 ns (11.63 ns),
    #     so 11.63 - 11.30 = 0.330 ns.
    #   word 7 bit 7, write 1: q over 11.50-12.00 ns (11.95 ns), qb over 11.40-11.60 ns (11.58 ns),
    #     so 11.95 - 11.30 = 0.650 ns.
    # So write_completion_ns and write_1_ns are 0.650 ns and write_0_ns is 0.460 ns.
    # WWL[3] peaks at 0.072 V, 4% of 1.8 V, in evaluation 1, and RWLA[5] at 0.036 V, 2%, in evaluation 0.
    done = post("write_hand")
    found = figures(done)
    assert found["write_completion_ns"] == pytest.approx(0.650, abs=0.001)
    assert found["write_1_ns"] == pytest.approx(0.650, abs=0.001)
    assert found["write_0_ns"] == pytest.approx(0.460, abs=0.001)
    assert found["unselected_wwl_peak_pct"] == pytest.approx(4.0, abs=0.001)
    assert found["read_wl_peak_pct"] == pytest.approx(2.0, abs=0.001)
    assert found["write_errors"] == 0
    assert found["writes_timed"] == 4
    assert "word 7 bit 7, write 1 in evaluation 1 sets write_completion_ns at 0.650 ns" in done.stderr
    assert "word 0 bit 0, write 1 in evaluation 0: q settles 0.280 ns and qb 0.230 ns" in done.stderr
    assert "word 0 bit 7, write 0 in evaluation 0: q settles 0.140 ns and qb 0.460 ns" in done.stderr
    assert "word 7 bit 0, write 0 in evaluation 1: q settles 0.280 ns and qb 0.330 ns" in done.stderr
    assert "WWL[3] in evaluation 1 sets unselected_wwl_peak_pct, it peaks at 4.0% of the supply" in done.stderr
    assert "RWLA[5] sets read_wl_peak_pct, it peaks at 2.0% of the supply" in done.stderr


@pytest.mark.parametrize("case, expected, passes", [("write_limit_1_499", 1.499, True),
                                                    ("write_limit_1_501", 1.501, False)])
def test_completion_next_to_the_limit(case, expected, passes):
    done = post(case)
    found = figures(done)
    assert found["write_completion_ns"] == pytest.approx(expected, abs=0.001)
    assert (found["write_completion_ns"] <= postrun.limit("write.write_completion_ns", "max")) == passes
    assert found["write_errors"] == 0
    assert f"word 7 bit 7, write 1 in evaluation 1 sets write_completion_ns at {expected:.3f} ns" in done.stderr


@pytest.mark.parametrize("case, setting, value", [
    ("write_first_slower", "word 0 bit 0, write 1 in evaluation 0", 1),
    ("write_second_slower", "word 7 bit 0, write 0 in evaluation 1", 0),
])
def test_slower_evaluation_sets_the_figure(case, setting, value):
    # One cell's q settles 0.800 ns after its wordline, and every other node by 0.280 ns.
    done = post(case)
    found = figures(done)
    assert found["write_completion_ns"] == pytest.approx(0.800, abs=0.001)
    assert found[f"write_{value}_ns"] == pytest.approx(0.800, abs=0.001)
    assert found[f"write_{1 - value}_ns"] == pytest.approx(0.280, abs=0.001)
    assert f"{setting} sets write_completion_ns at 0.800 ns" in done.stderr


@pytest.mark.parametrize("case, q, qb", [("write_q_later", 0.900, 0.600), ("write_qb_later", 0.600, 0.900)])
def test_later_node_sets_the_cell(case, q, qb):
    done = post(case)
    found = figures(done)
    assert found["write_completion_ns"] == pytest.approx(0.900, abs=0.001)
    assert found["write_0_ns"] == pytest.approx(0.900, abs=0.001)
    assert f"word 0 bit 7, write 0 in evaluation 0: q settles {q:.3f} ns and qb {qb:.3f} ns" in done.stderr
    assert "word 0 bit 7, write 0 in evaluation 0 sets write_completion_ns at 0.900 ns" in done.stderr


@pytest.mark.parametrize("case, expected, passes", [("write_peak_10_1", 10.1, False), ("write_peak_9_9", 9.9, True)])
def test_unselected_peak_next_to_the_limit(case, expected, passes):
    done = post(case)
    found = figures(done)
    assert found["unselected_wwl_peak_pct"] == pytest.approx(expected, abs=0.001)
    assert (found["unselected_wwl_peak_pct"] <= PEAK_LIMIT) == passes
    assert found["write_errors"] == 0
    assert "WWL[3] in evaluation 1 sets unselected_wwl_peak_pct" in done.stderr


def test_cell_that_never_flips_counts_the_window():
    # WWL[7] crosses half the supply at 11.30 ns and the run ends at 16.50 ns.
    done = post("write_no_flip")
    found = figures(done)
    assert found["write_completion_ns"] == pytest.approx(5.200, abs=0.001)
    assert found["write_completion_ns"] > postrun.limit("write.write_completion_ns", "max")
    assert found["write_errors"] == 1
    assert found["writes_timed"] == 4
    assert ("word 7 bit 7, write 1 in evaluation 1 does not reach its value before clk2 falls, "
            "so it counts the whole window of 5.200 ns") in done.stderr
    assert "word 7 bit 7, write 1 in evaluation 1 ends at q 0.000 V and qb 1.800 V" in done.stderr


def test_cell_that_settles_after_clk2_falls_counts_the_window():
    # q settles at 5.80 ns, after clk2 falls at 5.0625 ns; the window runs from 1.30 ns to clk2
    # rising again at 11.0625 ns, 9.7625 ns.
    done = post("write_late")
    found = figures(done)
    assert found["write_completion_ns"] == pytest.approx(9.7625, abs=0.001)
    assert found["write_errors"] == 0
    assert "word 0 bit 0, write 1 in evaluation 0 does not reach its value before clk2 falls" in done.stderr


def test_cell_that_loses_its_value():
    done = post("write_lost")
    found = figures(done)
    assert found["write_completion_ns"] == pytest.approx(0.280, abs=0.001)
    assert found["write_errors"] == 1
    assert "word 7 bit 0, write 0 in evaluation 1 ends at q 1.800 V and qb 0.000 V, not at its written value" in done.stderr


def test_read_wordline_that_rises():
    done = post("write_read_wordline")
    found = figures(done)
    assert found["read_wl_peak_pct"] == pytest.approx(100.0, abs=0.001)
    assert found["unselected_wwl_peak_pct"] == pytest.approx(0.0, abs=0.001)
    assert "RWLB[2] sets read_wl_peak_pct, it peaks at 100.0% of the supply" in done.stderr


def test_wordline_that_does_not_rise():
    # The cells of word 7 count from clk2 rising at 11.0625 ns to the end at 16.50 ns.
    done = post("write_no_wordline")
    found = figures(done)
    assert found["write_completion_ns"] == pytest.approx(5.4375, abs=0.001)
    assert found["write_errors"] == 2
    assert "WWL[7] does not rise while clk2 is high in evaluation 1" in done.stderr


def test_only_figures_on_stdout():
    done = post("write_hand")
    assert sorted(figures(done)) == NAMES
    assert "write: reading" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("write_missing", "write.dat: can't be read"),
    ("write_garbled", "write.dat, line 9: a field is not a number"),
    ("write_header", "write.dat: the header names no column qb7_7"),
    ("write_garbled_table", "cells.csv, line 4: bit is 'O', which is not a whole number"),
    ("write_no_clock", "clk2 rises 1 and falls 1 times, where the table of written cells holds 2 evaluations"),
    ("write_short", "clk2 rises 2 and falls 1 times"),
    ("write_already", "word 7 bit 0, write 1 in evaluation 1 already holds 1 when clk2 rises"),
])
def test_bad_data_fails(case, message):
    done = post(case)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_missing_table_fails_the_post_script():
    done = post("write_hand", str(CASES / "write_hand" / "absent.csv"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "absent.csv: can't be read" in done.stderr


def test_table_argument_is_needed():
    print("write: post script without a table")
    done = subprocess.run([sys.executable, "-m", "rapidports.measure.write"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "usage" in done.stderr


@pytest.mark.parametrize("rows, message", [
    ("", "the table is empty"),
    (HEADER, "the table holds no written cell"),
    ("evaluation,word,bit\n0,0,0\n", "the header reads evaluation,word,bit, where"),
    (HEADER + "0,0,0\n", "line 2: 3 fields where the header has 4"),
    (HEADER + "0,x,0,1\n", "line 2: word is 'x', which is not a whole number"),
    (HEADER + "0,0,0.5,1\n", "line 2: bit is '0.5', which is not a whole number"),
    (HEADER + "-1,0,0,1\n", "line 2: evaluation is -1, which is negative"),
    (HEADER + "0,8,0,1\n", "line 2: word is 8, where a word runs from 0 to 7"),
    (HEADER + "0,0,8,1\n", "line 2: bit is 8, where a bit runs from 0 to 7"),
    (HEADER + "0,0,0,2\n", "line 2: value is 2, where 0 or 1 is expected"),
    (HEADER + "0,0,0,1\n0,7,7,0\n", "evaluation 0 writes words 0 and 7, where a write cycle writes one word"),
    (HEADER + "0,0,0,1\n0,0,0,0\n", "word 0 bit 0, write 0 in evaluation 0 is listed twice"),
    (HEADER + "1,7,0,0\n", "evaluation 0 writes no cell"),
])
def test_bad_table_fails(tmp_path, rows, message):
    print(f"write: table {rows!r}")
    path = tmp_path / "cells.csv"
    path.write_text(rows)
    with pytest.raises(MeasureError, match=re.escape(message)):
        write.written_cells(path)


def test_missing_table_fails(tmp_path):
    print("write: table that is not there")
    with pytest.raises(MeasureError, match="cells.csv: can't be read"):
        write.written_cells(tmp_path / "cells.csv")


def test_deck_is_current():
    print("write: deck and table against benches/write_deck.py")
    script = deck_script()
    assert (ROOT / script.DECK).read_text() == script.deck(), "run .venv/bin/python benches/write_deck.py"
    assert (ROOT / script.TABLE).read_text() == script.table(), "run .venv/bin/python benches/write_deck.py"


def test_deck_writes_the_columns_the_post_script_reads():
    print("write: columns of benches/write.sp")
    lines = (ROOT / "benches" / "write.sp").read_text().splitlines()
    written = next(line for line in lines if line.startswith("wrdata ")).split()
    assert written[:2] == ["wrdata", "write.dat"]
    needed = [write.SUPPLY, write.CLOCK, *write.WRITE_WORDLINES, *write.READ_WORDLINES]
    for cell in write.written_cells(ROOT / "benches" / "write_cells.csv"):
        needed += [cell.q, cell.qb]
    assert not set(needed) - set(written[2:])
    assert "let supply = v(vdd)" in lines
    assert 'let wwl3 = v("xdut.wwl[3]")' in lines
    assert any(line.split()[:2] == ["option", "klu"] for line in lines)
    assert not any(line.startswith(".nodeset") or " uic" in line for line in lines)


def test_deck_preloads_every_state():
    print("write: preloads of benches/write.sp")
    found = preloads()
    cells = [f"xdut.xarray.xs{bit}.xw{word}.{side}" for bit in range(8) for word in range(8) for side in ("q", "qb")]
    latches = [f"xdut.xarray.xs{bit}.xwp.{side}" for bit in range(8) for side in ("d", "db")]
    bitlines = [f"xdut.xarray.xs{bit}.{line}" for bit in range(8) for line in ("rbla", "rblb")]
    buses = [f"q{port}{bit}" for port in "ab" for bit in range(8)]
    assert sorted(found) == sorted(cells + latches + bitlines + buses)
    for bit in range(8):
        for word in range(8):
            assert {found[f"xdut.xarray.xs{bit}.xw{word}.q"], found[f"xdut.xarray.xs{bit}.xw{word}.qb"]} == {"0", "{vdd}"}
        assert {found[f"xdut.xarray.xs{bit}.xwp.d"], found[f"xdut.xarray.xs{bit}.xwp.db"]} == {"0", "{vdd}"}
    assert {found[node] for node in bitlines} == {"{vdd}"}


def test_written_cells_start_opposite_and_latch_the_first_word():
    found = preloads()
    text = (ROOT / "benches" / "write.sp").read_text()
    cells = write.written_cells(ROOT / "benches" / "write_cells.csv")
    for cell in cells:
        print(f"write: preload of {cell.name}")
        stored = found[f"xdut.xarray.xs{cell.bit}.xw{cell.word}.q"]
        assert stored == ("0" if cell.value else "{vdd}")
        data = re.search(rf"(?m)^vmd{cell.bit} md{cell.bit} 0 pwl\(0 (\S+) 6n \S+ 6\.125n (\S+)\)$", text)
        latched = data[1] if cell.evaluation == 0 else data[2]
        assert latched == ("{vdd}" if cell.value else "0")
        if cell.evaluation == 0:
            assert found[f"xdut.xarray.xs{cell.bit}.xwp.d"] == latched


def test_bench_writes_both_values_on_each_bit_and_word():
    print("write: values of benches/write_cells.csv")
    cells = write.written_cells(ROOT / "benches" / "write_cells.csv")
    assert len(cells) == 4
    assert {cell.word for cell in cells} == {0, 7}
    assert {cell.bit for cell in cells} == {0, 7}
    for word in (0, 7):
        assert sorted(cell.value for cell in cells if cell.word == word) == [0, 1]
    for bit in (0, 7):
        assert sorted(cell.value for cell in cells if cell.bit == bit) == [0, 1]
