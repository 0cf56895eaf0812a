"""Retention post script"""

import os
import subprocess
import sys

import postrun
import pytest

from rapidports.measure import retention

ROOT = postrun.ROOT
CASES = postrun.CASES
figures = postrun.figures


def post(folder):
    return postrun.post("rapidports.measure.retention", folder)


def limit(figure):
    return postrun.limit(figure, "max")


def test_threshold_is_half_the_restore_supply():
    assert retention.THRESHOLD == pytest.approx(0.9)


def test_both_kept():
    found = figures(post(CASES / "retention_kept"))
    assert found["flips"] == 0
    assert found["restored_one_mv"] == pytest.approx(1800.0, abs=0.001)
    assert found["restored_zero_mv"] == pytest.approx(0.0, abs=0.001)
    assert found["flips"] <= limit("retention.flips")


@pytest.mark.parametrize("case, lost, one_mv, zero_mv", [
    ("retention_one_lost", 1, 0.0, 0.0),
    ("retention_one_lost_first_zero", 1, 0.0, 0.0),
    ("retention_zero_lost", 0, 1800.0, 1800.0),
    ("retention_zero_lost_first_zero", 0, 1800.0, 1800.0),
])
def test_one_value_lost(case, lost, one_mv, zero_mv):
    done = post(CASES / case)
    found = figures(done)
    assert found["flips"] == 1
    assert found["restored_one_mv"] == pytest.approx(one_mv, abs=0.001)
    assert found["restored_zero_mv"] == pytest.approx(zero_mv, abs=0.001)
    assert found["flips"] > limit("retention.flips")
    assert f"stored {lost} was lost" in done.stderr
    assert f"stored {1 - lost} was lost" not in done.stderr


def test_both_lost():
    done = post(CASES / "retention_both_lost")
    assert figures(done)["flips"] == 2
    assert "stored 1 was lost" in done.stderr
    assert "stored 0 was lost" in done.stderr


@pytest.mark.parametrize("case, flips, one_mv, zero_mv", [
    ("retention_inside", 0, 910.0, 890.0),
    ("retention_outside", 2, 890.0, 910.0),
    ("retention_threshold", 2, 900.0, 900.0),
])
def test_levels_next_to_the_threshold(case, flips, one_mv, zero_mv):
    found = figures(post(CASES / case))
    assert found["flips"] == flips
    assert found["restored_one_mv"] == pytest.approx(one_mv, abs=0.001)
    assert found["restored_zero_mv"] == pytest.approx(zero_mv, abs=0.001)


def test_only_figures_on_stdout():
    done = post(CASES / "retention_kept")
    assert sorted(figures(done)) == ["flips", "restored_one_mv", "restored_zero_mv"]
    assert "retention: reading" in done.stderr
    assert "was lost" not in done.stderr


@pytest.mark.parametrize("case, message", [
    ("retention_missing", "restored.dat: can't be read"),
    ("retention_empty", "is empty"),
    ("retention_garbled", "line 3: 3 fields where the header has 4"),
    ("retention_repeated", "the stored column holds 1, 1"),
    ("retention_low_supply", "stored 0 was read at a supply of 0.5000 V"),
])
def test_bad_data_fails(case, message):
    done = post(CASES / case)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "rapidports.measure.retention"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr
