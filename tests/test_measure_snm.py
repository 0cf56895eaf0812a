"""Hold SNM post script"""

import os
import subprocess
import sys

import numpy as np
import postrun
import pytest

from rapidports.measure import snm
from rapidports.measure.wrdata import MeasureError

ROOT = postrun.ROOT
CASES = postrun.CASES
figures = postrun.figures


def post(folder):
    return postrun.post("rapidports.measure.snm", folder)


def limit(figure):
    return postrun.limit(figure, "min")


def test_hand_calculation():
    # The Q-driven curve falls from (0.3, 1) to (0.7, 0), so QB = 1.75 - 2.5 Q there.
    # The QB-driven curve steps from Q = 1 to Q = 0 at QB = 0.4.
    # Q = 0 lobe, corner (0, 0.4) and opposite corner (s, 0.4 + s) on the slope:
    #   0.4 + s = 1.75 - 2.5 s, s = 1.35 / 3.5 = 0.385714 V
    # Q = 1 lobe, corner (1, 0.4) and opposite corner (1 - s, 0.4 - s) on the slope:
    #   0.4 - s = 1.75 - 2.5 (1 - s), s = 1.15 / 3.5 = 0.328571 V
    found = figures(post(CASES / "snm_hand"))
    assert found["lobe_q0_mv"] == pytest.approx(385.714, abs=0.01)
    assert found["lobe_q1_mv"] == pytest.approx(328.571, abs=0.01)
    assert found["hold_snm_mv"] == pytest.approx(328.571, abs=0.01)


def test_mirrored_curves_swap_the_lobes():
    found = figures(post(CASES / "snm_mirrored"))
    assert found["lobe_q0_mv"] == pytest.approx(328.571, abs=0.01)
    assert found["lobe_q1_mv"] == pytest.approx(385.714, abs=0.01)
    assert found["hold_snm_mv"] == pytest.approx(328.571, abs=0.01)


@pytest.mark.parametrize("case, smaller, expected", [("snm_149", "lobe_q0_mv", 149.0), ("snm_151", "lobe_q1_mv", 151.0)])
def test_square_next_to_the_limit(case, smaller, expected):
    found = figures(post(CASES / case))
    assert found["hold_snm_mv"] == pytest.approx(expected, abs=0.001)
    assert found[smaller] == pytest.approx(expected, abs=0.001)
    assert (found["hold_snm_mv"] >= limit("snm.hold_snm_mv")) == (expected > 150)


def test_only_figures_on_stdout():
    done = post(CASES / "snm_hand")
    assert sorted(figures(done)) == ["hold_snm_mv", "lobe_q0_mv", "lobe_q1_mv"]
    assert "snm: reading" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("snm_missing", "can't be read"),
    ("snm_empty", "is empty"),
    ("snm_garbled", "line 4: 2 fields"),
    ("snm_header", "no column v(xdut.qb)"),
])
def test_bad_data_fails(case, message):
    done = post(CASES / case)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "rapidports.measure.snm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


def test_folded_curve_fails():
    q = np.array([0.0, 0.5, 0.4, 1.0])
    qb = np.array([1.0, 0.2, 0.9, 0.0])
    with pytest.raises(MeasureError, match="not monotonic"):
        snm.lobes((q, qb), (qb, q))
