"""Gate fanout check"""

import subprocess
import sys
from pathlib import Path

import pytest

from rapidports.regfile import fanout

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fanout"


def run(path, cell):
    return subprocess.run([sys.executable, "-m", "rapidports.regfile.fanout", str(path), cell],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("case, passes", [("nand_five", True), ("nand_six", False)])
def test_gate_next_to_the_limit(case, passes):
    done = run(CASES / f"{case}.spice", case)
    assert (done.returncode == 0) == passes, done.stdout + done.stderr
    if not passes:
        assert "X drives 6 gates without a buffer" in done.stdout


@pytest.mark.parametrize("case", ["inverter_six", "port_six"])
def test_buffer_or_port_may_drive_more(case):
    done = run(CASES / f"{case}.spice", case)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "largest fanout 6 gates" in done.stdout


@pytest.mark.parametrize("case, net", [("larger_first", "X"), ("larger_second", "Z")])
def test_largest_fanout_is_named(case, net):
    problems, worst, load, count = fanout.check(CASES / f"{case}.spice", case)
    assert (problems, worst, load, count) == ([], net, 4, 20)


def test_limit_is_a_parameter():
    problems, _, _, _ = fanout.check(CASES / "nand_five.spice", "nand_five", limit=4)
    assert problems == ["X drives 5 gates without a buffer"]


@pytest.mark.parametrize("case, message", [
    ("unknown_model", "neither a transistor nor a subcircuit"),
    ("no_ends", "has no .ends"),
    ("resistor", "no transistor or subcircuit"),
    ("wrong_nodes", "3 nodes for 4 ports"),
])
def test_broken_netlist_fails(case, message):
    done = run(CASES / f"{case}.spice", case)
    assert done.returncode == 1
    assert message in done.stderr


def test_missing_netlist_and_cell_fail(tmp_path):
    done = run(tmp_path / "none.spice", "none")
    assert done.returncode == 1 and "can't be read" in done.stderr
    done = run(CASES / "nand_five.spice", "nand_seven")
    assert done.returncode == 1 and "no subcircuit nand_seven" in done.stderr


def test_cell_without_transistors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt empty A VDD VSS\n.ends\n")
    done = run(path, "empty")
    assert done.returncode == 1 and "holds no transistor" in done.stderr
