"""Read droop post script"""

import numpy as np
import postrun
import pytest

from rapidports.measure import droop
from rapidports.measure.wrdata import MeasureError

CASES = postrun.CASES
figures = postrun.figures
NAMES = ["droop_margin_mv", "lowest_a_mv", "lowest_b_mv", "margin_a_mv", "margin_b_mv", "trip_a_mv", "trip_b_mv"]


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
    # Bitline A falls from 1.98 V at 4.1 ns to 1.500 V at 4.3 ns, inside its evaluate from 4 to 24 ns,
    #   and bitline B from 1.98 V at 29.1 ns to 1.450 V at 29.3 ns, inside its evaluate from 29 to 49 ns.
    #   Both are back at 1.98 V by 6 ns into the evaluate and stay there to its end. The margins are
    #   1.500 - 0.9075 = 592.5 mV and 1.450 - 1.0725 = 377.5 mV, and port B sets the figure.
    # Each bitline also falls to 0 in the other port's evaluate, which does not count.
    done = post(CASES / "droop_hand")
    found = figures(done)
    assert found["trip_a_mv"] == pytest.approx(907.5, abs=0.1)
    assert found["trip_b_mv"] == pytest.approx(1072.5, abs=0.1)
    assert found["lowest_a_mv"] == pytest.approx(1500.0, abs=0.1)
    assert found["lowest_b_mv"] == pytest.approx(1450.0, abs=0.1)
    assert found["margin_a_mv"] == pytest.approx(592.5, abs=0.1)
    assert found["margin_b_mv"] == pytest.approx(377.5, abs=0.1)
    assert found["droop_margin_mv"] == pytest.approx(377.5, abs=0.1)
    assert "port B sets the figure, its lowest bitline is 377.5 mV above its trip point, at 29.300 ns" in done.stderr
    assert "port A: the bitline is lowest at 1.5000 V at 4.300 ns, and at 1.9800 V when" in done.stderr


@pytest.mark.parametrize("case, expected, passes", [("droop_299_9", 299.9, False), ("droop_300_1", 300.1, True)])
def test_margin_next_to_the_limit(case, expected, passes):
    found = figures(post(CASES / case))
    assert found["droop_margin_mv"] == pytest.approx(expected, abs=0.001)
    assert (found["droop_margin_mv"] >= limit("droop.droop_margin_mv")) == passes


@pytest.mark.parametrize("case, worse, margin_a, margin_b, lowest_a, lowest_b", [
    ("droop_a_worse", "A", 400.0, 500.0, 1291.0, 1589.0),
    ("droop_a_worse_columns_swapped", "A", 400.0, 500.0, 1291.0, 1589.0),
    ("droop_b_worse", "B", 500.0, 400.0, 1391.0, 1489.0),
    ("droop_b_worse_columns_swapped", "B", 500.0, 400.0, 1391.0, 1489.0),
])
def test_smaller_margin_sets_the_figure(case, worse, margin_a, margin_b, lowest_a, lowest_b):
    # Sweep A trips at 891 mV and sweep B at 1089 mV, each on a row of its sweep.
    done = post(CASES / case)
    found = figures(done)
    assert found["trip_a_mv"] == pytest.approx(891.0, abs=0.001)
    assert found["trip_b_mv"] == pytest.approx(1089.0, abs=0.001)
    assert found["lowest_a_mv"] == pytest.approx(lowest_a, abs=0.001)
    assert found["lowest_b_mv"] == pytest.approx(lowest_b, abs=0.001)
    assert found["margin_a_mv"] == pytest.approx(margin_a, abs=0.001)
    assert found["margin_b_mv"] == pytest.approx(margin_b, abs=0.001)
    assert found["droop_margin_mv"] == pytest.approx(400.0, abs=0.001)
    assert f"port {worse} sets the figure" in done.stderr


def test_negative_margin_is_kept():
    done = post(CASES / "droop_negative")
    found = figures(done)
    assert found["margin_a_mv"] == pytest.approx(-100.0, abs=0.001)
    assert found["droop_margin_mv"] == pytest.approx(-100.0, abs=0.001)
    assert "port A sets the figure, its lowest bitline is 100.0 mV below its trip point" in done.stderr


def test_lowest_point_sets_the_figure_where_the_end_is_higher():
    # Bitline A falls to 1.141 V at 12 ns, 250 mV above its trip point of 891 mV, and the keeper
    # brings it back to 1.98 V by 20 ns, so the end of the evaluate would give 1089 mV.
    done = post(CASES / "droop_keeper")
    found = figures(done)
    assert found["lowest_a_mv"] == pytest.approx(1141.0, abs=0.001)
    assert found["margin_a_mv"] == pytest.approx(250.0, abs=0.001)
    assert found["droop_margin_mv"] == pytest.approx(250.0, abs=0.001)
    assert found["droop_margin_mv"] < limit("droop.droop_margin_mv")
    assert "port A sets the figure, its lowest bitline is 250.0 mV above its trip point, at 12.000 ns" in done.stderr
    assert "and at 1.9800 V when the evaluate ends at 24 ns" in done.stderr


def test_low_points_outside_the_evaluates_are_left_out():
    # Each bitline dips to 0.5 V just before and just after its evaluate, and falls to 0 in the
    # other port's, while inside its own it falls no lower than 1.291 V (A) and 1.589 V (B).
    found = figures(post(CASES / "droop_outside"))
    assert found["lowest_a_mv"] == pytest.approx(1291.0, abs=0.001)
    assert found["lowest_b_mv"] == pytest.approx(1589.0, abs=0.001)
    assert found["droop_margin_mv"] == pytest.approx(400.0, abs=0.001)


def test_only_figures_on_stdout():
    done = post(CASES / "droop_hand")
    assert sorted(figures(done)) == NAMES
    assert "droop: reading" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("droop_missing", "droop.dat: can't be read"),
    ("droop_missing_trip_b", "trip_b.dat: can't be read"),
    ("droop_garbled", "trip_b.dat, line 9: a field is not a number"),
    ("droop_garbled_waves", "droop.dat, line 9: a field is not a number"),
    ("droop_header", "droop.dat: the header names no column bitline_a"),
    ("droop_repeated", "droop.dat: the time column runs backwards from 50.000 ns to 0.000 ns"),
    ("droop_no_cross", "trip_b.dat: sense never crosses the bitline"),
    ("droop_ringing", "trip_a.dat: sense crosses the bitline 3 times"),
    ("droop_falling", "trip_a.dat: the bitline column is not rising"),
    ("droop_supply", "port B was read at a supply of 1.8000 V, but its trip sweep ended at 1.9800 V"),
    ("droop_short", "droop.dat ends at 40.000 ns, before the evaluate of port B ends at 49.000 ns"),
    ("droop_late", "droop.dat starts at 10.000 ns, after the evaluate of port A begins at 4.000 ns"),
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


def test_lowest_point_between_samples_at_a_window_edge():
    time = np.array([0.0, 10.0, 30.0])
    bitline = np.array([1.8, 1.6, 0.0])
    moment, level = droop.lowest(time, bitline, 5.0, 20.0)
    assert moment == pytest.approx(20.0)
    assert level == pytest.approx(0.8)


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
