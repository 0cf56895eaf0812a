"""Read access post script"""

import importlib.util
import os
import subprocess
import sys

import postrun
import pytest

from rapidports.measure import access

ROOT = postrun.ROOT
CASES = postrun.CASES
figures = postrun.figures
MODULE = "rapidports.measure.access"
TABLE = ROOT / "benches" / "access_reads.csv"
NAMES = ["all_buses_release_ns", "bus_release_ns", "precharge_overlap_ns", "read_0_ns", "read_1_ns", "read_access_ns",
         "read_fall50_ns", "read_fall_transition_ns", "read_rise50_ns", "read_rise_transition_ns", "reads_timed",
         "wordline_fall_ns", "wordline_rise_ns"]

# Max of the project's rows for the release of the read buses, of all buses and of the wordlines
RELEASE_LIMIT = 1.0
WORDLINE_LIMIT = 1.0


def post(case, table=TABLE):
    environment = os.environ | {"SIGNOFF_DIR": str(CASES / case)}
    return subprocess.run([sys.executable, "-m", MODULE, str(table)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def own(case):
    return CASES / case / "reads.csv"


def access_limit():
    return postrun.limit("access.read_access_ns", "max")


def deck_script():
    spec = importlib.util.spec_from_file_location("access_deck", ROOT / "benches" / "access_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_hand_calculation():
    # clk2 rises from 1.000 to 1.125 ns and from 11.000 to 11.125 ns, so it crosses 0.9 V at
    # 1.0625 and 11.0625 ns, and it falls through 0.9 V at 5.0625 and 15.0625 ns.
    # Each figure below comes from a straight ramp that passes 90% (1.62 V) or 10% (0.18 V) of
    # the supply 0.9 of the way along.
    # read_access_ns and read_1_ns: QA[7] reads 1 from word 7 in evaluation 1, rising from 0 at
    #   12.5 ns to 1.8 V at 13.5 ns. It passes 1.62 V at 12.5 + 0.9 * 1.0 = 13.4 ns and stays there,
    #   so it takes 13.4 - 11.0625 = 2.3375 ns.
    # read_0_ns: QB[7] reads 0 from word 0 in evaluation 1, falling from 1.8 V at 12.8 ns to 0 at
    #   13.4 ns. It passes 0.18 V at 12.8 + 0.9 * 0.6 = 13.34 ns, so it takes 13.34 - 11.0625 = 2.2775 ns.
    # The other reads are faster. In evaluation 0 QA[0] passes at 2.45 ns (1.3875 ns), QA[7] at
    #   2.38 ns (1.3175), QB[0] at 2.26 ns (1.1975) and QB[7] at 2.96 ns (1.8975); in evaluation 1
    #   QA[0] passes at 12.36 ns (1.2975) and QB[0] at 12.16 ns (1.0975).
    # bus_release_ns: after QB[0] reads 1 in evaluation 1, PGB0 rises from 0 at 15.3 ns to 1.8 V at
    #   15.8 ns and passes 1.62 V at 15.3 + 0.9 * 0.5 = 15.75 ns, while NGB0 stays at 0, so the
    #   release takes 15.75 - 15.0625 = 0.6875 ns.
    # The other releases, in table order, take 0.4075, 0.2175, 0.3275, 0.2675, 0.3175, 0.2175 and
    #   0.4075 ns.
    # all_buses_release_ns: NGB3, the pull-down of QB[3], which the table does not read, stays on in
    #   evaluation 0 until 5.4 ns and falls to 0 at 5.9 ns. It passes 0.18 V at 5.4 + 0.9 * 0.5 = 5.85 ns,
    #   5.85 - 5.0625 = 0.7875 ns after clk2, later than QB[0] above. The other buses of bits 1 to 6
    #   release in 0.300 ns.
    # wordline_rise_ns and wordline_fall_ns: RWLB[7], read by port B in evaluation 0, rises from 0 at
    #   1.5 ns to 1.8 V at 1.9 ns and crosses 0.9 V at 1.7 ns, 1.7 - 1.0625 = 0.6375 ns after clk2.
    #   It falls from 1.8 V at 5.5 ns to 0 at 6.0 ns and passes 0.18 V at 5.5 + 0.9 * 0.5 = 5.95 ns,
    #   5.95 - 5.0625 = 0.8875 ns after clk2. Every other wordline takes 0.6 and 0.7 ns.
    # precharge_overlap_ns: PCA and PCB fall from 1.8 V at 7.0625 ns to 0 at 7.1625 ns and rise back
    #   from 10.0625 to 10.1625 ns, so both precharges are on (below 1.62 V) from 7.0625 + 0.1 * 0.1 =
    #   7.0725 ns to 10.0625 + 0.9 * 0.1 = 10.1525 ns. RWLB[3], which no read selects, rises from 0 at
    #   9.9 ns to 1.8 V at 10.025 ns and passes 0.18 V at 9.9 + 0.1 * 0.125 = 9.9125 ns. It falls only
    #   from 10.5 ns, so it overlaps the precharge of port B for 10.1525 - 9.9125 = 0.240 ns, the 240
    #   points from 9.913 to 10.152 ns of the 1 ps grid. The read wordlines are below 0.18 V by 5.95 ns
    #   and rise again from 11.5 ns.
    # read_rise_transition_ns: QA[7] of word 7 in evaluation 1 rises over 1.0 ns, so it takes
    #   0.8 * 1.0 = 0.8 ns from 10% to 90%. The other rises take 0.5, 0.4 and 0.4 ns end to end
    #   (0.4, 0.32 and 0.32 ns).
    # read_fall_transition_ns: QB[7] of word 0 in evaluation 1 falls over 0.6 ns, 0.48 ns from 90%
    #   to 10%. The other falls take 0.2, 0.4 and 0.4 ns end to end (0.16, 0.32 and 0.32 ns).
    # reads_timed: the bench table holds 8 reads.
    print("access_hand: every figure against the hand calculation")
    done = post("access_hand")
    found = figures(done)
    assert found["read_access_ns"] == pytest.approx(2.3375, abs=0.001)
    assert found["read_1_ns"] == pytest.approx(2.3375, abs=0.001)
    assert found["read_0_ns"] == pytest.approx(2.2775, abs=0.001)
    assert found["bus_release_ns"] == pytest.approx(0.6875, abs=0.001)
    assert found["all_buses_release_ns"] == pytest.approx(0.7875, abs=0.001)
    assert found["precharge_overlap_ns"] == pytest.approx(0.240, abs=0.001)
    assert found["reads_timed"] == 8
    assert found["wordline_rise_ns"] == pytest.approx(0.6375, abs=0.001)
    assert found["wordline_fall_ns"] == pytest.approx(0.8875, abs=0.001)
    assert found["read_rise_transition_ns"] == pytest.approx(0.8, abs=0.001)
    assert found["read_fall_transition_ns"] == pytest.approx(0.48, abs=0.001)
    assert "QA[7] of word 7 in evaluation 1 sets read_access_ns at" in done.stderr
    assert "QA[7] of word 7 in evaluation 1 sets read_rise_transition_ns at 0.800 ns" in done.stderr
    assert "QB[7] of word 0 in evaluation 1 sets read_fall_transition_ns at 0.480 ns" in done.stderr
    assert "the wordline of QB[0] of word 7 in evaluation 0 sets wordline_fall_ns at" in done.stderr
    assert "QB[0] of word 0 in evaluation 1 sets bus_release_ns at" in done.stderr
    assert "QB[3] in evaluation 0 sets all_buses_release_ns at" in done.stderr
    assert "not valid" not in done.stderr
    assert "still drives" not in done.stderr


@pytest.mark.parametrize("case, expected, passes", [("access_2_999", 2.999, True), ("access_3_001", 3.001, False)])
def test_read_access_next_to_the_limit(case, expected, passes):
    # QB[7] reads 0 in evaluation 1 and every other read takes 1.200 ns.
    print(f"{case}: read_access_ns of {expected} ns against the limit of {access_limit()} ns")
    done = post(case)
    found = figures(done)
    assert found["read_access_ns"] == pytest.approx(expected, abs=0.001)
    assert found["read_0_ns"] == pytest.approx(expected, abs=0.001)
    assert found["read_1_ns"] == pytest.approx(1.200, abs=0.001)
    assert (found["read_access_ns"] <= access_limit()) == passes
    assert f"QB[7] of word 0 in evaluation 1 sets read_access_ns at {expected:.3f} ns" in done.stderr


@pytest.mark.parametrize("case, expected, passes", [
    ("access_release_0_999", 0.999, True),
    ("access_release_1_001", 1.001, False),
])
def test_release_next_to_the_limit(case, expected, passes):
    # NGA7 falls after QA[7] reads 0 in evaluation 0, and every other gate turns off in 0.300 ns.
    print(f"{case}: bus_release_ns of {expected} ns against the limit of {RELEASE_LIMIT} ns")
    done = post(case)
    found = figures(done)
    assert found["bus_release_ns"] == pytest.approx(expected, abs=0.001)
    assert (found["bus_release_ns"] <= RELEASE_LIMIT) == passes
    assert f"QA[7] of word 0 in evaluation 0 sets bus_release_ns at {expected:.3f} ns" in done.stderr


@pytest.mark.parametrize("case, setting, other, read_1, read_0", [
    ("access_evaluation_0", "QA[0] of word 0 in evaluation 0", "QA[7] of word 7 in evaluation 1", 2.0, 1.2),
    ("access_evaluation_1", "QA[7] of word 7 in evaluation 1", "QA[0] of word 0 in evaluation 0", 2.0, 1.2),
    ("access_port_a", "QA[0] of word 0 in evaluation 0", "QB[7] of word 7 in evaluation 0", 2.0, 1.2),
    ("access_port_b", "QB[7] of word 7 in evaluation 0", "QA[0] of word 0 in evaluation 0", 2.0, 1.2),
    ("access_read_1", "QA[0] of word 0 in evaluation 0", "QA[7] of word 0 in evaluation 0", 2.0, 1.6),
    ("access_read_0", "QA[7] of word 0 in evaluation 0", "QA[0] of word 0 in evaluation 0", 1.6, 2.0),
])
def test_slower_read_sets_the_figure(case, setting, other, read_1, read_0):
    # One read takes 2.000 ns, the other of the pair 1.600 ns and the remaining six 1.200 ns.
    print(f"{case}: {setting} sets read_access_ns over {other}")
    done = post(case)
    found = figures(done)
    assert found["read_access_ns"] == pytest.approx(2.0, abs=0.001)
    assert found["read_1_ns"] == pytest.approx(read_1, abs=0.001)
    assert found["read_0_ns"] == pytest.approx(read_0, abs=0.001)
    assert f"{setting} sets read_access_ns at 2.000 ns" in done.stderr
    assert f"{other} sets read_access_ns" not in done.stderr


def test_half_supply_crossings_by_hand():
    # clk2 passes 0.9 V at 1.0625 and 11.0625 ns. Each output below is a straight ramp between
    # the rail and its other rail, so it passes 0.9 V half way along.
    # read_rise50_ns: QB[0] reads 1 in evaluation 1, rising from 0 at 12.6 ns to 1.8 V at 12.8 ns.
    #   It passes 0.9 V at 12.7 ns, 12.7 - 11.0625 = 1.6375 ns after clk2, and 1.62 V at 12.78 ns
    #   (1.7175 ns).
    # read_1_ns: QA[0] reads 1 in evaluation 0, rising from 0 at 1.5 ns to 1.8 V at 3.5 ns. It
    #   passes 0.9 V at 2.5 ns (1.4375 ns), earlier than QB[0], but 1.62 V only at 3.3 ns (2.2375 ns).
    # read_fall50_ns: QA[0] reads 0 in evaluation 1, falling from 1.8 V at 12.5 ns to 0 at 12.7 ns.
    #   It passes 0.9 V at 12.6 ns, 12.6 - 11.0625 = 1.5375 ns after clk2.
    # read_0_ns: QB[0] reads 0 in evaluation 0, falling from 1.8 V at 1.4 ns to 0 at 3.4 ns. It
    #   passes 0.9 V at 2.4 ns (1.3375 ns) and 0.18 V at 3.2 ns (2.1375 ns).
    # The other four reads take 0.1 ns ramps that pass 90% of the way 1.2 ns after clk2, so
    #   they pass 0.9 V at 1.2 - 0.04 = 1.16 ns.
    print("access_half: the 50% crossings of QB[0] and QA[0] against the hand calculation")
    done = post("access_half")
    found = figures(done)
    assert found["read_rise50_ns"] == pytest.approx(1.6375, abs=0.001)
    assert found["read_fall50_ns"] == pytest.approx(1.5375, abs=0.001)
    assert found["read_1_ns"] == pytest.approx(2.2375, abs=0.001)
    assert found["read_0_ns"] == pytest.approx(2.1375, abs=0.001)
    assert found["read_access_ns"] == pytest.approx(2.2375, abs=0.001)
    assert "QB[0] of word 0 in evaluation 1 sets read_rise50_ns at 1.637 ns" in done.stderr
    assert "QA[0] of word 7 in evaluation 1 sets read_fall50_ns at 1.537 ns" in done.stderr
    assert "QA[0] of word 0 in evaluation 0 sets read_access_ns at 2.238 ns" in done.stderr
    assert "not valid" not in done.stderr


A0, B7 = "QA[0] of word 0 in evaluation 0", "QB[7] of word 7 in evaluation 0"
A7, B0 = "QA[7] of word 0 in evaluation 0", "QB[0] of word 7 in evaluation 0"


@pytest.mark.parametrize("case, figure, other_figure, value, rest, setting, other", [
    # One read of the pair is valid 2.000 ns after clk2 and the other 1.600 ns, each on a 0.1 ns
    # ramp that passes half the supply 0.04 ns earlier. The remaining six pass it at 1.160 ns.
    ("access_port_a", "read_rise50_ns", "read_fall50_ns", 1.960, 1.160, A0, B7),
    ("access_port_b", "read_rise50_ns", "read_fall50_ns", 1.960, 1.160, B7, A0),
    ("access_fall_port_a", "read_fall50_ns", "read_rise50_ns", 1.960, 1.160, A7, B0),
    ("access_fall_port_b", "read_fall50_ns", "read_rise50_ns", 1.960, 1.160, B0, A7),
    # One output of the pair ramps over 0.625 ns end to end, 0.5 ns from 10% to 90%, and the other
    # over 0.375 ns (0.3 ns). The remaining reads ramp over 0.1 ns (0.08 ns).
    ("access_rise_transition_port_a", "read_rise_transition_ns", "read_fall_transition_ns", 0.5, 0.08, A0, B7),
    ("access_rise_transition_port_b", "read_rise_transition_ns", "read_fall_transition_ns", 0.5, 0.08, B7, A0),
    ("access_fall_transition_port_a", "read_fall_transition_ns", "read_rise_transition_ns", 0.5, 0.08, A7, B0),
    ("access_fall_transition_port_b", "read_fall_transition_ns", "read_rise_transition_ns", 0.5, 0.08, B0, A7),
])
def test_later_read_of_a_pair_sets_the_figure(case, figure, other_figure, value, rest, setting, other):
    print(f"{case}: {setting} sets {figure} at {value:.3f} ns over {other}")
    done = post(case)
    found = figures(done)
    assert found[figure] == pytest.approx(value, abs=0.001)
    assert found[other_figure] == pytest.approx(rest, abs=0.001)
    assert f"{setting} sets {figure} at {value:.3f} ns" in done.stderr
    assert f"{other} sets {figure}" not in done.stderr


def test_read_stalled_between_half_and_valid_fails():
    # QA[0] reads 1 in evaluation 0 and rises from 0 at 2.0 ns to 1.2 V at 2.4 ns, where it stays.
    # It passes 0.9 V at 2.3 ns, 1.2375 ns after clk2, but never 1.62 V, so the read fails. Its 50%
    # crossing alone would pass, so read_rise50_ns counts the whole evaluation, 11.0625 - 1.0625 =
    # 10 ns, as read_access_ns does.
    print("access_stalled_rise: a read of 1 that stops at 1.2 V sets read_rise50_ns at 10 ns")
    done = post("access_stalled_rise")
    found = figures(done)
    assert found["read_access_ns"] == pytest.approx(10.0, abs=0.001)
    assert found["read_1_ns"] == pytest.approx(10.0, abs=0.001)
    assert found["read_rise50_ns"] == pytest.approx(10.0, abs=0.001)
    assert found["read_rise50_ns"] > access_limit()
    assert found["read_fall50_ns"] == pytest.approx(1.160, abs=0.001)
    assert "QA[0] of word 0 in evaluation 0 is not valid when clk2 falls, so it counts the whole evaluation" in done.stderr
    assert "QA[0] of word 0 in evaluation 0 sets read_rise50_ns at 10.000 ns" in done.stderr

    # The transition of the failed read counts the whole evaluation too. In evaluation 1 QA[0] falls
    # from the 1.2 V that it was left at, never from above 1.62 V, so its fall counts from clk2
    # rising to 0.18 V, (1.2 - 0.18) / 1.2 = 0.85 of the way along a 0.1 ns ramp that is 90% of
    # the way down 1.2 ns after clk2: 1.2 - 0.005 = 1.195 ns.
    assert found["read_rise_transition_ns"] == pytest.approx(10.0, abs=0.001)
    assert found["read_fall_transition_ns"] == pytest.approx(1.195, abs=0.001)


@pytest.mark.parametrize("case, setting", [
    ("access_release_pg", "QA[0] of word 0 in evaluation 0"),
    ("access_release_ng", "QA[0] of word 0 in evaluation 0"),
    ("access_release_pg_other_read", "QA[0] of word 0 in evaluation 0"),
    ("access_release_ng_other_read", "QA[7] of word 0 in evaluation 0"),
    ("access_release_evaluation_0", "QB[7] of word 7 in evaluation 0"),
    ("access_release_evaluation_1", "QB[0] of word 0 in evaluation 1"),
])
def test_later_release_sets_the_figure(case, setting):
    # The later gate turns off 0.700 ns after clk2 falls, the earlier one 0.500 ns and the rest 0.300 ns.
    # In the first two cases both gates of QA[0] move: PGA0 rises back and NGA0 twitches on and off.
    print(f"{case}: {setting} sets bus_release_ns at 0.700 ns")
    done = post(case)
    found = figures(done)
    assert found["bus_release_ns"] == pytest.approx(0.700, abs=0.001)
    assert found["read_access_ns"] == pytest.approx(1.200, abs=0.001)
    assert f"{setting} sets bus_release_ns at 0.700 ns" in done.stderr
    assert "still drives" not in done.stderr


@pytest.mark.parametrize("case, expected, passes", [
    ("access_all_buses_0_999", 0.999, True),
    ("access_all_buses_1_001", 1.001, False),
])
def test_all_buses_release_next_to_the_limit(case, expected, passes):
    # NGB3 falls late after clk2 falls in evaluation 1, and every other gate turns off in 0.300 ns.
    # QB[3] is not in the table, so bus_release_ns stays at 0.300 ns.
    print(f"{case}: all_buses_release_ns of {expected} ns from QB[3] against the limit of {RELEASE_LIMIT} ns")
    done = post(case)
    found = figures(done)
    assert found["all_buses_release_ns"] == pytest.approx(expected, abs=0.001)
    assert (found["all_buses_release_ns"] <= RELEASE_LIMIT) == passes
    assert found["bus_release_ns"] == pytest.approx(0.300, abs=0.001)
    assert f"QB[3] in evaluation 1 sets all_buses_release_ns at {expected:.3f} ns" in done.stderr


@pytest.mark.parametrize("case, setting, other", [
    ("access_all_buses_evaluation_0", "QA[2] in evaluation 0", "QB[5] in evaluation 1"),
    ("access_all_buses_evaluation_1", "QB[5] in evaluation 1", "QA[2] in evaluation 0"),
])
def test_later_release_of_any_bus_sets_the_figure(case, setting, other):
    # One of the two unread buses turns off 0.700 ns after clk2 falls, the other 0.500 ns and the rest 0.300 ns.
    print(f"{case}: {setting} sets all_buses_release_ns at 0.700 ns over {other}")
    done = post(case)
    found = figures(done)
    assert found["all_buses_release_ns"] == pytest.approx(0.700, abs=0.001)
    assert found["bus_release_ns"] == pytest.approx(0.300, abs=0.001)
    assert f"{setting} sets all_buses_release_ns at 0.700 ns" in done.stderr
    assert f"{other} sets all_buses_release_ns" not in done.stderr
    assert "still drives" not in done.stderr


def test_unread_driver_on_at_the_window_end_counts_the_window():
    # NGA4 turns on in evaluation 1 and stays on from 11.5625 ns to the end of the data at 17 ns.
    print("access_all_buses_stuck: QA[4] counts 17 - 15.0625 = 1.9375 ns of release")
    done = post("access_all_buses_stuck")
    found = figures(done)
    assert found["all_buses_release_ns"] == pytest.approx(1.9375, abs=0.001)
    assert found["bus_release_ns"] == pytest.approx(0.300, abs=0.001)
    assert ("QA[4] in evaluation 1 still drives its bus when the window ends, so it counts the whole window"
            in done.stderr)
    assert "QA[4] in evaluation 1 sets all_buses_release_ns at 1.938 ns" in done.stderr


def test_driven_read_bus_has_one_note():
    # PGA7 stays on after QA[7] reads in evaluation 1, which the note of the read already names.
    print("access_stuck_last: QA[7] sets all_buses_release_ns with no second note that it still drives")
    done = post("access_stuck_last")
    assert figures(done)["all_buses_release_ns"] == pytest.approx(17.0 - 15.0625, abs=0.001)
    assert "QA[7] in evaluation 1 sets all_buses_release_ns" in done.stderr
    assert "QA[7] in evaluation 1 still drives" not in done.stderr
    assert done.stderr.count("still drives its bus") == 1


@pytest.mark.parametrize("case, expected", [
    # Every wordline is below 0.18 V from 5.7625 ns to 11.6225 ns, around the precharge from 7.0725
    # to 10.1525 ns.
    ("access_clean", 0.0),
    # RWLA[0] passes 0.18 V at 7.3725 ns, 0.300 ns after PCA passes 1.62 V at 7.0625 + 0.1 * 0.1 =
    # 7.0725 ns: the 300 points from 7.073 to 7.372 ns of the 1 ps grid.
    ("access_precharge_late_wordline", 0.300),
    # As above, and RWLB[7] passes 0.18 V at 7.2725 ns, 0.200 ns into the precharge of port B. The two
    # overlap in time, but each port counts its own, so 0.300 + 0.200 ns where the union is 0.300 ns.
    ("access_precharge_both_ports", 0.500),
    # RWLA[0] passes 0.18 V at 7.0725 ns, as PCA passes 1.62 V. At 7.072 ns the wordline is high and
    # the precharge off, at 7.073 ns the reverse.
    ("access_precharge_just_clear", 0.0),
])
def test_precharge_overlap(case, expected):
    print(f"{case}: precharge_overlap_ns of {expected} ns")
    found = figures(post(case))
    assert found["precharge_overlap_ns"] == pytest.approx(expected, abs=1e-6)


def test_later_entry_of_a_glitching_output_counts():
    # QA[0] passes 1.62 V 1.000 ns after clk2 rises, dips to 1.2 V, and passes again at 2.000 ns.
    print("access_glitch: the second entry of QA[0] sets read_access_ns")
    done = post("access_glitch")
    found = figures(done)
    assert found["read_access_ns"] == pytest.approx(2.000, abs=0.001)
    assert found["read_1_ns"] == pytest.approx(2.000, abs=0.001)
    assert "QA[0] of word 0 in evaluation 0 sets read_access_ns at 2.000 ns" in done.stderr


def test_dip_after_clk2_falls_is_left_out():
    # QA[0] passes 1.62 V 1.500 ns after clk2 rises and dips to 1.0 V from 5.2 ns, after clk2 falls.
    print("access_dip_after_fall: a dip of QA[0] after clk2 falls does not count")
    done = post("access_dip_after_fall")
    found = figures(done)
    assert found["read_access_ns"] == pytest.approx(1.500, abs=0.001)
    assert "not valid" not in done.stderr


def test_later_rise_of_a_bouncing_gate_counts():
    # PGA7 passes 1.62 V 0.300 ns after clk2 falls, dips to 1.2 V, and passes again at 0.800 ns.
    print("access_release_glitch: the second rise of PGA7 sets bus_release_ns")
    done = post("access_release_glitch")
    found = figures(done)
    assert found["bus_release_ns"] == pytest.approx(0.800, abs=0.001)
    assert "QA[7] of word 7 in evaluation 1 sets bus_release_ns at 0.800 ns" in done.stderr


@pytest.mark.parametrize("case, name, expected", [
    # QA[7] keeps its 1 where word 0 gives 0, from 1.0625 to the next rise at 11.0625 ns
    ("access_wrong_value", "QA[7] of word 0 in evaluation 0", 10.0),
    # QB[7] keeps its 1 where word 0 gives 0, from 11.0625 ns to the end of the data at 17 ns
    ("access_wrong_value_last", "QB[7] of word 0 in evaluation 1", 5.9375),
    # QB[0] reaches 0.18 V 0.250 ns after clk2 falls
    ("access_late", "QB[0] of word 7 in evaluation 0", 10.0),
])
def test_read_not_valid_when_clk2_falls_counts_the_window(case, name, expected):
    print(f"{case}: {name} counts {expected} ns")
    done = post(case)
    found = figures(done)
    assert found["read_access_ns"] == pytest.approx(expected, abs=0.001)
    assert found["read_0_ns"] == pytest.approx(expected, abs=0.001)
    assert found["read_1_ns"] == pytest.approx(1.200, abs=0.001)
    assert found["read_fall50_ns"] == pytest.approx(expected, abs=0.001)
    assert found["read_rise50_ns"] == pytest.approx(1.160, abs=0.001)
    assert f"{name} is not valid when clk2 falls, so it counts the whole evaluation" in done.stderr
    assert f"{name} sets read_access_ns" in done.stderr
    assert f"{name} sets read_fall50_ns" in done.stderr


@pytest.mark.parametrize("case, name, expected", [
    # PGA7 stays low from 11.5625 ns to the end of the data at 17 ns
    ("access_stuck_last", "QA[7] of word 7 in evaluation 1", 17.0 - 15.0625),
    # PGA0 rises back only at 11.3125 ns, after clk2 rises again at 11.0625 ns
    ("access_stuck_first", "QA[0] of word 0 in evaluation 0", 11.0625 - 5.0625),
])
def test_driver_on_at_the_window_end_counts_the_window(case, name, expected):
    print(f"{case}: {name} counts {expected} ns of bus release")
    done = post(case)
    found = figures(done)
    assert found["bus_release_ns"] == pytest.approx(expected, abs=0.001)
    assert found["read_access_ns"] == pytest.approx(1.200, abs=0.001)
    assert f"{name} still drives its bus when the window ends, so it counts the whole window" in done.stderr
    assert f"{name} sets bus_release_ns" in done.stderr


def test_output_that_holds_its_value_counts_from_clk2():
    # Only evaluation 1 is timed. QA[0] reads 1 from word 3 after reading 1 from word 0, and QB[0]
    # reads 0 from word 7 twice, so both buses stay where evaluation 0 left them, past 2.2625 ns.
    # A value that already holds when clk2 rises counts from clk2, so each read takes 0 ns. A
    # crossing of the evaluation before must not count: it would give 2.2625 - 11.0625 = -8.8 ns.
    print("access_held: buses that hold their value time 0 ns, not a crossing of the evaluation before")
    done = post("access_held", own("access_held"))
    found = figures(done)
    assert found["reads_timed"] == 2
    assert found["read_1_ns"] == pytest.approx(0.0, abs=0.001)
    assert found["read_0_ns"] == pytest.approx(0.0, abs=0.001)
    assert found["read_access_ns"] == pytest.approx(0.0, abs=0.001)
    assert found["read_rise_transition_ns"] == pytest.approx(0.0, abs=0.001)
    assert found["bus_release_ns"] == pytest.approx(0.300, abs=0.001)


@pytest.mark.parametrize("case, expected, passes", [("access_wordline_0_999", 0.999, True), ("access_wordline_1_001", 1.001, False)])
def test_wordline_fall_next_to_the_limit(case, expected, passes):
    # RWLB[0] falls late in evaluation 1 and every other wordline falls 0.700 ns after clk2.
    print(f"{case}: wordline_fall_ns of {expected} ns against the 1.0 ns row")
    found = figures(post(case))
    assert found["wordline_fall_ns"] == pytest.approx(expected, abs=0.001)
    assert (found["wordline_fall_ns"] <= WORDLINE_LIMIT) == passes


@pytest.mark.parametrize("case, setting", [("access_wordline_evaluation_0", "QA[0] of word 0 in evaluation 0"),
                                           ("access_wordline_evaluation_1", "QA[0] of word 7 in evaluation 1")])
def test_later_wordline_fall_sets_the_figure(case, setting):
    print(f"{case}: the later of two wordline falls, 0.9 against 0.8 ns")
    done = post(case)
    assert figures(done)["wordline_fall_ns"] == pytest.approx(0.9, abs=0.001)
    assert f"the wordline of {setting} sets wordline_fall_ns" in done.stderr


def test_wordline_high_at_the_window_end_counts_the_window():
    # RWLA[7] never falls after clk2 falls at 15.0625 ns, and the data ends at 17 ns.
    print("access_wordline_stuck: a wordline still high at the end counts 1.9375 ns")
    done = post("access_wordline_stuck")
    assert figures(done)["wordline_fall_ns"] == pytest.approx(1.9375, abs=0.001)
    assert "the read wordline of QA[0] of word 7 in evaluation 1 is still high when the window ends" in done.stderr


def test_only_figures_on_stdout():
    print("access_hand: stdout holds the thirteen figures and nothing else")
    done = post("access_hand")
    assert sorted(figures(done)) == NAMES
    assert "access: reading" in done.stderr


@pytest.mark.parametrize("case, table, message", [
    ("access_missing", None, "access.dat: can't be read"),
    ("access_garbled", None, "access.dat, line 101: a field is not a number"),
    ("access_header", None, "access.dat: the header names no column pga7"),
    ("access_no_wordline", None, "access.dat: the header names no column rwlb7"),
    ("access_no_precharge", None, "access.dat: the header names no column pca"),
    ("access_no_gate", None, "access.dat: the header names no column pgb4"),
    ("access_no_rise", None, "clk2 rises 1 and falls 2 times, where the read table holds 2 evaluations"),
    ("access_backwards", None, "access.dat: the time column runs backwards"),
    ("access_no_table", "reads.csv", "reads.csv: can't be read"),
    ("access_bad_header", "reads.csv",
     "the header reads evaluation,port,bit,address,value, where evaluation,port,bit,word,value is expected"),
    ("access_bad_port", "reads.csv", "reads.csv, line 4: port is 'c', where a or b is expected"),
    ("access_bad_value", "reads.csv", "reads.csv, line 7: value is 2, where 0 or 1 is expected"),
    ("access_repeated", "reads.csv", "reads.csv: QA[0] of word 3 in evaluation 1 is listed twice"),
])
def test_bad_input_fails(case, table, message):
    print(f"{case}: fails with '{message}'")
    done = post(case, own(case) if table else TABLE)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_table_argument_is_needed():
    print("access: no table argument gives the usage")
    done = postrun.post(MODULE, CASES / "access_hand")
    assert done.returncode == 2
    assert done.stdout == ""
    assert "usage" in done.stderr


def test_bench_table_flips_every_bus():
    # Each measured output reads once in each evaluation, the opposite value the second time,
    # so every read moves its bus and has a crossing to time.
    print("benches/access_reads.csv: both ports, bits 0 and 7, opposite values in the two evaluations")
    reads = access.reads(TABLE)
    assert len(reads) == 8
    assert {(read.evaluation, read.output) for read in reads} == {
        (evaluation, f"q{port}{bit}") for evaluation in (0, 1) for port in "ab" for bit in (0, 7)}
    first = {read.output: read.value for read in reads if read.evaluation == 0}
    assert all(read.value != first[read.output] for read in reads if read.evaluation == 1)
    assert sorted(read.value for read in reads) == [0, 0, 0, 0, 1, 1, 1, 1]


def test_deck_is_current():
    print("benches/access.sp and access_reads.csv against benches/access_deck.py")
    script = deck_script()
    assert (ROOT / script.DECK).read_text() == script.deck(), "run .venv/bin/python benches/access_deck.py"
    assert (ROOT / script.TABLE).read_text() == script.table(), "run .venv/bin/python benches/access_deck.py"


def test_deck_writes_the_columns_the_post_script_reads():
    print("benches/access.sp: wrdata writes every column that the bench table needs")
    lines = (ROOT / "benches" / "access.sp").read_text().splitlines()
    written = next(line for line in lines if line.startswith("wrdata ")).split()
    assert written[:2] == ["wrdata", "access.dat"]
    needed = {access.SUPPLY, access.CLOCK}
    for read in access.reads(TABLE):
        needed |= {read.output, f"pg{read.port}{read.bit}", f"ng{read.port}{read.bit}"}
    assert needed <= set(written[2:])
    assert {"set wr_vecnames", "set wr_singlescale", "let supply = v(vdd)"} <= set(lines)


def test_deck_probes_every_bus_precharge_and_wordline():
    print("benches/access.sp: wrdata writes the gates of all sixteen buses, both precharges and every read wordline")
    lines = (ROOT / "benches" / "access.sp").read_text().splitlines()
    written = set(next(line for line in lines if line.startswith("wrdata ")).split()[2:])
    for port in access.PORTS:
        assert f"let pc{port} = v(xdut.pc{port}_n)" in lines
        assert f"pc{port}" in written
        for word in range(access.WORDS):
            assert f'let rwl{port}{word} = v("xdut.rwl{port}[{word}]")' in lines
            assert f"rwl{port}{word}" in written
        for bit in range(access.BITS):
            for gate in ("pg", "ng"):
                assert f"let {gate}{port}{bit} = v(xdut.xarray.xs{bit}.xr{port}.{gate})" in lines
                assert f"{gate}{port}{bit}" in written
