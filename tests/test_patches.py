"""Planted faults and study patches"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CASES = sorted((ROOT / "tests" / "cases").glob("*/*.patch"))


def dry_run(patch, folder=ROOT):
    return subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=folder, capture_output=True, text=True)


@pytest.mark.parametrize("patch", FAULTS + CASES, ids=lambda path: path.name)
def test_patch_applies_to_the_tree(patch):
    # A patch that no longer applies makes its fault an error instead of a catch
    print(f"applying {patch.relative_to(ROOT)} in a dry run")
    done = dry_run(patch)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout.lower() and "offset" not in done.stdout.lower(), done.stdout


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.name)
def test_fault_says_it_is_a_deliberate_bug(patch):
    print(f"reading the first line of {patch.name}")
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_a_patch_that_no_longer_applies_fails(tmp_path):
    # copy one file the fault touches, change its context and apply the fault there
    fault = ROOT / "tests" / "faults" / "tap_strip_deleted.patch"
    target = tmp_path / "src" / "rapidports" / "regfile"
    target.mkdir(parents=True)
    source = (ROOT / "src" / "rapidports" / "regfile" / "array.py").read_text()
    (target / "array.py").write_text(source.replace("from rapidports.layout.common import", "from rapidports.layout.shared import"))
    print("applying tap_strip_deleted.patch to an array.py whose imports moved")
    assert dry_run(fault, tmp_path).returncode != 0


def test_a_missing_patch_fails(tmp_path):
    print("applying a patch that is not there")
    assert dry_run(tmp_path / "nothing.patch").returncode != 0
