"""Read droop post script"""

import numpy as np
import postrun
import pytest

from rapidports.measure import droop
from rapidports.measure.wrdata import MeasureError

CASES = postrun.CASES
figures = postrun.figures
NAMES = ["bitline_a_mv", "bitline_b_mv", "droop_margin_mv", "margin_a_mv", "margin_b_mv", "trip_a_mv", "trip_b_mv"]


def post(folder):
    return postrun.post("rapidports.measure.droop", folder)


def limit(figure):
    return postrun.limit(figure, "min")


def test_hand_calculation():
    # The sweeps step the input by 99 mV from 0 to 1.98 V.
    # Port A sense falls linearly from 1.98 V at 0.693 V to 0 at 1.089 V, so sense = 5.445 - 5 x.
    #   Rows 0.891 V (sense 0.990, gap +0.099) and 0.990 V (sense 0.495, gap -0.495) bracket the
    #   crossing, so trip = 0.891 + 0.099 * 0.099 / 0.594 = 0.9075 V, and 5.445 - 5 x = x agrees.
    # Port B sense falls from 1.98 V at 0.891 V to 0 at 1.287 V, so sense = 6.435 - 5 x.
    #   Rows 0.990 V (gap +0.495) and 1.089 V (gap -0.099), trip = 0.990 + 0.099 * 0.495 / 0.594 = 1.0725 V.
    # The bitlines end at 1.500 V (A) and 1.450 V (B), so the margins are 592.5 mV and 377.5 mV.
    done = post(CASES / "droop_hand")
    found = figures(done)
    assert found["trip_a_mv"] == pytest.approx(907.5, abs=0.1)
    assert found["trip_b_mv"] == pytest.approx(1072.5, abs=0.1)
    assert found["bitline_a_mv"] == pytest.approx(1500.0, abs=0.1)
    assert found["bitline_b_mv"] == pytest.approx(1450.0, abs=0.1)
    assert found["margin_a_mv"] == pytest.approx(592.5, abs=0.1)
    assert found["margin_b_mv"] == pytest.approx(377.5, abs=0.1)
    assert found["droop_margin_mv"] == pytest.approx(377.5, abs=0.1)
    assert "port B sets the figure, its bitline ends 377.5 mV above its trip point" in done.stderr


@pytest.mark.parametrize("case, expected, passes", [("droop_299_9", 299.9, False), ("droop_300_1", 300.1, True)])
def test_margin_next_to_the_limit(case, expected, passes):
    found = figures(post(CASES / case))
    assert found["droop_margin_mv"] == pytest.approx(expected, abs=0.001)
    assert (found["droop_margin_mv"] >= limit("droop.droop_margin_mv")) == passes


@pytest.mark.parametrize("case, worse, margin_a, margin_b, bitline_a, bitline_b", [
    ("droop_a_worse", "A", 400.0, 500.0, 1291.0, 1589.0),
    ("droop_a_worse_rows_swapped", "A", 400.0, 500.0, 1291.0, 1589.0),
    ("droop_b_worse", "B", 500.0, 400.0, 1391.0, 1489.0),
    ("droop_b_worse_rows_swapped", "B", 500.0, 400.0, 1391.0, 1489.0),
])
def test_smaller_margin_sets_the_figure(case, worse, margin_a, margin_b, bitline_a, bitline_b):
    # Sweep A trips at 891 mV and sweep B at 1089 mV, each on a row of its sweep.
    done = post(CASES / case)
    found = figures(done)
    assert found["trip_a_mv"] == pytest.approx(891.0, abs=0.001)
    assert found["trip_b_mv"] == pytest.approx(1089.0, abs=0.001)
    assert found["bitline_a_mv"] == pytest.approx(bitline_a, abs=0.001)
    assert found["bitline_b_mv"] == pytest.approx(bitline_b, abs=0.001)
    assert found["margin_a_mv"] == pytest.approx(margin_a, abs=0.001)
    assert found["margin_b_mv"] == pytest.approx(margin_b, abs=0.001)
    assert found["droop_margin_mv"] == pytest.approx(400.0, abs=0.001)
    assert f"port {worse} sets the figure" in done.stderr


def test_negative_margin_is_kept():
    done = post(CASES / "droop_negative")
    found = figures(done)
    assert found["margin_a_mv"] == pytest.approx(-100.0, abs=0.001)
    assert found["droop_margin_mv"] == pytest.approx(-100.0, abs=0.001)
    assert "port A sets the figure, its bitline ends 100.0 mV below its trip point" in done.stderr


def test_only_figures_on_stdout():
    done = post(CASES / "droop_hand")
    assert sorted(figures(done)) == NAMES
    assert "droop: reading" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("droop_missing", "droop.dat: can't be read"),
    ("droop_missing_trip_b", "trip_b.dat: can't be read"),
    ("droop_garbled", "trip_b.dat, line 9: a field is not a number"),
    ("droop_header", "droop.dat: the header names no column bitline"),
    ("droop_repeated", "the port column holds 0, 0, where one row each for 0 and 1 is expected"),
    ("droop_no_cross", "trip_b.dat: sense never crosses the bitline"),
    ("droop_ringing", "trip_a.dat: sense crosses the bitline 3 times"),
    ("droop_falling", "trip_a.dat: the bitline column is not rising"),
    ("droop_supply", "port B was read at a supply of 1.8000 V, but its trip sweep ended at 1.9800 V"),
])
def test_bad_data_fails(case, message):
    done = post(CASES / case)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("ratio, agrees", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_supply_next_to_the_tolerance(ratio, agrees):
    if agrees:
        droop.check_supply("A", 1.98 * ratio, 1.98)
    else:
        with pytest.raises(MeasureError, match="port A was read at a supply"):
            droop.check_supply("A", 1.98 * ratio, 1.98)


def test_crossing_on_a_row():
    bitline = np.array([0.0, 0.5, 1.0, 1.5])
    assert droop.trip(bitline, np.array([1.5, 1.0, 1.0, 0.0]), "sweep") == pytest.approx(1.0)


def test_touching_at_a_rail_is_no_crossing():
    bitline = np.array([0.0, 0.5, 1.0, 1.5])
    with pytest.raises(MeasureError, match="never crosses"):
        droop.trip(bitline, np.array([0.0, 0.0, 0.0, 0.0]), "sweep")


def test_rising_output_fails():
    bitline = np.array([0.0, 0.5, 1.0, 1.5])
    with pytest.raises(MeasureError, match="rises through the bitline"):
        droop.trip(bitline, bitline * 2 - 0.5, "sweep")
