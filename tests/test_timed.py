"""Timed signoff runs and the speed reference"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Stand-ins for the tools, which burn a known share of CPU and print what the real ones print
SIGNOFF = """#!/bin/sh
python3 -c "import time
end = time.process_time() + 0.3
while time.process_time() < end: pass"
echo "signoff $*"
echo "SIGNOFF OPEN regfile (not signed off)"
"""
NGSPICE = """#!/bin/sh
python3 -c "import time
end = time.process_time() + 0.2
while time.process_time() < end: pass"
echo "tau_ps = 2.065666e+01"
"""


def tools(folder, signoff=SIGNOFF, ngspice=NGSPICE):
    folder.mkdir(exist_ok=True)
    for name, text in (("signoff", signoff), ("ngspice", ngspice)):
        path = folder / name
        path.write_text(text)
        path.chmod(0o755)
    return folder


def timed(tmp_path, *arguments, bin_folder=None):
    bin_folder = bin_folder or tools(tmp_path / "bin")
    (tmp_path / "build").mkdir(exist_ok=True)
    (tmp_path / "regfile.toml").write_text("")
    (tmp_path / "deck.sp").write_text("reference\n")
    environment = os.environ | {"PATH": f"{bin_folder}:{os.environ['PATH']}", "PYTHONPATH": str(ROOT / "src")}
    return subprocess.run([sys.executable, "-m", "rapidports.timed", *arguments], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)


def test_runs_are_timed_against_the_reference(tmp_path):
    print("timed: one run of about 0.3 s of CPU against a reference of about 0.2 s")
    done = timed(tmp_path, "--reference", "deck.sp", "build/times.txt", "regfile.toml")
    assert done.returncode == 0, done.stderr
    lines = (tmp_path / "build" / "times.txt").read_text().splitlines()
    assert lines[0].startswith("reference deck.sp: cpu ")
    assert lines[1].startswith("regfile.toml: wall ")
    assert "references), exit 0, SIGNOFF OPEN regfile (not signed off)" in lines[1]
    assert lines[2].startswith("total: cpu ")
    reference = float(lines[0].split("cpu ")[1].split()[0])
    ratio = float(lines[1].split("(")[1].split()[0])
    assert 0.15 < reference < 0.6
    assert 0.5 < ratio < 3.0


def test_release_passes_the_flag_and_keeps_its_own_log(tmp_path):
    print("timed: --release runs signoff run --release into build/release-regfile.log")
    done = timed(tmp_path, "--release", "build/times.txt", "regfile.toml")
    assert done.returncode == 0, done.stderr
    assert "signoff run regfile.toml --release" in (tmp_path / "build" / "release-regfile.log").read_text()
    assert not (tmp_path / "build" / "signoff-regfile.log").exists()


def test_a_missing_reference_deck_fails(tmp_path):
    print("timed: a reference deck that is not there stops the run")
    done = timed(tmp_path, "--reference", "none.sp", "build/times.txt", "regfile.toml")
    assert done.returncode != 0
    assert "no reference deck none.sp" in done.stderr


@pytest.mark.parametrize("ngspice", [
    "#!/bin/sh\necho 'tau_ps = 20.7'\nexit 1\n",
    "#!/bin/sh\necho 'Error: no such device'\n",
    "#!/bin/sh\necho 'tau_ps = garbled'\n",
])
def test_a_reference_run_that_breaks_fails(tmp_path, ngspice):
    print("timed: a reference run that fails or prints no figure stops the run")
    done = timed(tmp_path, "--reference", "deck.sp", "build/times.txt", "regfile.toml",
                 bin_folder=tools(tmp_path / "bin", ngspice=ngspice))
    assert done.returncode != 0
    assert "did not run to its figures" in done.stderr


def test_a_failing_signoff_run_fails(tmp_path):
    print("timed: a signoff run that exits 1 fails the whole")
    failing = "#!/bin/sh\necho 'SIGNOFF FAIL regfile'\nexit 1\n"
    done = timed(tmp_path, "build/times.txt", "regfile.toml", bin_folder=tools(tmp_path / "bin", signoff=failing))
    assert done.returncode != 0
    assert "signoff failed for regfile.toml" in done.stderr


def test_a_missing_configuration_fails(tmp_path):
    print("timed: a configuration that is not there stops the run")
    done = timed(tmp_path, "build/times.txt", "none.toml")
    assert done.returncode != 0
    assert "no configuration none.toml" in done.stderr
