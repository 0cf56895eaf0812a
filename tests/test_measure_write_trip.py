"""Write trip post script"""

import postrun
import pytest

CASES = postrun.CASES
figures = postrun.figures


def post(folder):
    return postrun.post("rapidports.measure.write_trip", folder)


def limit(figure):
    return postrun.limit(figure, "min")


def test_q_side_just_below_the_limit():
    # Q - QB goes from +0.1 V at WBL = 152 mV to -0.1 V at 146 mV, so it crosses halfway at 149 mV.
    # QB - Q goes from +0.8 V at WBLB = 500 mV to -0.8 V at 300 mV, so it crosses at 400 mV.
    found = figures(post(CASES / "write_trip_149"))
    assert found["trip_q_mv"] == pytest.approx(149.0, abs=0.001)
    assert found["trip_qb_mv"] == pytest.approx(400.0, abs=0.001)
    assert found["write_trip_mv"] == pytest.approx(149.0, abs=0.001)
    assert found["write_trip_mv"] < limit("write_trip.write_trip_mv")


def test_qb_side_just_above_the_limit():
    found = figures(post(CASES / "write_trip_151"))
    assert found["trip_q_mv"] == pytest.approx(500.0, abs=0.001)
    assert found["trip_qb_mv"] == pytest.approx(151.0, abs=0.001)
    assert found["write_trip_mv"] == pytest.approx(151.0, abs=0.001)
    assert found["write_trip_mv"] >= limit("write_trip.write_trip_mv")


def test_side_that_never_flips_gives_zero():
    done = post(CASES / "write_trip_no_flip")
    found = figures(done)
    assert found["trip_q_mv"] == pytest.approx(700.0, abs=0.001)
    assert found["trip_qb_mv"] == 0
    assert found["write_trip_mv"] == 0
    assert "QB side never flipped" in done.stderr


def test_value_lost_before_the_ramp_gives_zero():
    done = post(CASES / "write_trip_lost")
    found = figures(done)
    assert found["trip_q_mv"] == 0
    assert found["trip_qb_mv"] == pytest.approx(625.0, abs=0.001)
    assert found["write_trip_mv"] == 0
    assert "lost its stored 1 before the ramp" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("write_trip_empty", "is empty"),
    ("write_trip_garbled", "line 5: a field is not a number"),
    ("write_trip_unswept", "QB side bitline is never ramped"),
])
def test_bad_data_fails(case, message):
    done = post(CASES / case)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_missing_file_fails(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "write_trip.dat: can't be read" in done.stderr
