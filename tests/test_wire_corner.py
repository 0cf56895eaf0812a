"""Wire corner copy of a run folder"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wire_corner"


def copy(run, target, resistance="1.33", capacitance="1.15"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "wire_corner.py"), str(run), str(target),
                           "--resistance", resistance, "--capacitance", capacitance],
                          cwd=ROOT, capture_output=True, text=True)


def test_wires_are_scaled_and_nothing_else(tmp_path):
    print("wire_corner rc: two resistors times 1.33 and two capacitors times 1.15")
    done = copy(CASES / "rc", tmp_path / "copy")
    assert done.returncode == 0, done.stderr
    assert "2 resistors times 1.33 and 2 capacitors times 1.15" in done.stdout
    lines = (tmp_path / "copy" / "cells.spice").read_text().splitlines()
    assert "Rw0 A A__a_1_2n1 266" in lines
    assert "Rw1 Y Y__a_3_4n1 67.165" in lines
    assert "Cw0 A VSS 1.15e-15" in lines
    assert "Cw1 A Y 2.875e-16" in lines
    assert "Rtie0 VDD VDD__label0 1m" in lines
    assert any(line.startswith("X0 Y A VSS VSS sky130_fd_pr__nfet_01v8") and "w=0.42" in line for line in lines)
    assert (tmp_path / "copy" / "run.sp").read_text() == (CASES / "rc" / "run.sp").read_text()


@pytest.mark.parametrize("case, factors, message", [
    ("missing", ("1.33", "1.15"), "holds no run.sp"),
    ("garbled", ("1.33", "1.15"), "the value of Rw1 is '50.5ohm'"),
    ("no_wires", ("1.33", "1.15"), "holds 0 wire resistors and 0 wire capacitors"),
    ("rc", ("0", "1.15"), "the factors must be positive"),
])
def test_bad_input_fails(tmp_path, case, factors, message):
    print(f"wire_corner {case}: must fail with '{message}'")
    done = copy(CASES / case, tmp_path / "copy", *factors)
    assert done.returncode == 1
    assert message in done.stderr
    assert not (tmp_path / "copy" / "cells.spice").exists()
