"""Setup and hold searches, decks and judging"""

import json
import re

import numpy as np
import pytest

from rapidports.views import constraints
from rapidports.views.constraints import MeasureError

VDD = 1.8
STEP_NS = 0.01
CASES = {case.name: case for case in constraints.cases()}


def expected_levels(case):
    """{column: volts} of a clean run: every checked bus and word at the byte it must hold."""
    levels = {}
    for check in case.checks:
        prefix = f"q{check.where}" if check.what == "bus" else f"w{check.where}q"
        for bit in range(8):
            levels[f"{prefix}{bit}"] = VDD * (check.value >> bit & 1)
    return levels


def clean_run(case):
    """Columns of a run that passes every check, in seconds and volts."""
    timing = case.timing
    time = np.arange(0.0, timing.stop + STEP_NS / 2, STEP_NS)
    data = {"time": time * 1e-9, "supply": np.full(time.size, VDD)}
    for name, pulse in (("clk1", timing.clk1), ("clk2", timing.clk2)):
        points = constraints.pulse_points(*pulse) if pulse else [(0.0, 0)]
        times, levels = zip(*points)
        data[name] = np.interp(time, times, np.array(levels, dtype=float) * VDD)
    levels = expected_levels(case)
    for name in constraints.columns(case)[1:]:
        if name not in data:
            data[name] = np.full(time.size, levels.get(name, 0.0))
    return data


def write(folder, data, names=None):
    """A .dat file as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    names = names or list(data)
    path = folder / "run.dat"
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="%.10e", header=" ".join(names), comments="")
    return path


def set_after(data, name, start_ns, volts):
    """Move one column to volts from start_ns on."""
    data[name] = np.where(data["time"] * 1e9 >= start_ns, volts, data[name])


# Judging of one run

def test_clean_runs_pass_every_case(tmp_path):
    print("judge: a clean run of every case passes every search")
    for case in CASES.values():
        verdicts = constraints.measure(case, write(tmp_path, clean_run(case)))
        assert verdicts == {name: (True, "") for name in case.searches}, case.name


# Port A must read 0xff and port B 0x00 at the sample, 3 ns after clk2 rises at 3 ns
@pytest.mark.parametrize("name, fraction, passed", [
    ("qa3", 0.901, True), ("qa3", 0.899, False), ("qb5", 0.099, True), ("qb5", 0.101, False)])
def test_a_bus_just_past_its_level_at_the_sample(tmp_path, name, fraction, passed):
    case = CASES["rfen_setup_read"]
    data = clean_run(case)
    set_after(data, name, 0.0, fraction * VDD)
    print(f"judge: {name} at {fraction:.3f} of the supply at the sample")
    verdicts = constraints.measure(case, write(tmp_path, data))
    assert verdicts["rfen_setup_read"][0] is passed


@pytest.mark.parametrize("settles_ns, passed", [(5.98, True), (6.02, False)])
def test_a_bus_that_settles_just_before_or_after_the_sample(tmp_path, settles_ns, passed):
    case = CASES["rfen_setup_read"]
    data = clean_run(case)
    data["qa0"] = np.where(data["time"] * 1e9 < settles_ns, 0.0, VDD)
    print(f"judge: QA[0] reaches its level at {settles_ns} ns, the sample is at 6 ns")
    verdicts = constraints.measure(case, write(tmp_path, data))
    assert verdicts["rfen_setup_read"][0] is passed


@pytest.mark.parametrize("wrong", [(0,), (7,), (0, 7), (7, 0)])
def test_the_worst_bit_fails_in_either_order(tmp_path, wrong):
    case = CASES["rfen_setup_write"]
    data = clean_run(case)
    for order, bit in enumerate(wrong):
        # the first bit listed is just past its level, the second well past it
        value = constraints.WRITTEN >> bit & 1
        volts = (0.89 if value else 0.11) * VDD if order == 0 else (1 - value) * VDD
        set_after(data, f"w0q{bit}", 0.0, volts)
    print(f"judge: word 0 bits {wrong} wrong at the end")
    passed, note = constraints.measure(case, write(tmp_path, data))["rfen_setup_write"]
    assert not passed
    assert f"word 0[{min(wrong)}]" in note
    assert ("1 more bits" in note) is (len(wrong) == 2)


@pytest.mark.parametrize("fraction, passed", [(0.099, True), (0.101, False)])
def test_a_stored_node_just_past_its_level_at_the_end(tmp_path, fraction, passed):
    case = CASES["address_hold_write"]
    data = clean_run(case)
    # bit 0 of 0xaa is a 0, disturbed late in the run
    set_after(data, "w7q0", case.timing.stop - 0.05, fraction * VDD)
    print(f"judge: word 7 bit 0 ends at {fraction:.3f} of the supply")
    assert constraints.measure(case, write(tmp_path, data))["ada_hold_write"][0] is passed


@pytest.mark.parametrize("port", ["a", "b"])
def test_a_failing_port_fails_only_its_own_search(tmp_path, port):
    case = CASES["address_setup_up"]
    data = clean_run(case)
    set_after(data, f"q{port}4", 0.0, VDD / 2)
    print(f"judge: Q{port.upper()}[4] half way, the other port clean")
    verdicts = constraints.measure(case, write(tmp_path, data))
    assert verdicts["ada_setup_0_to_7"][0] is (port != "a")
    assert verdicts["adb_setup_7_to_0"][0] is (port != "b")


@pytest.mark.parametrize("changes_ns, passed", [(4.98, False), (5.02, True)])
def test_a_read_hold_is_judged_as_clk2_falls(tmp_path, changes_ns, passed):
    case = CASES["address_hold_read"]
    data = clean_run(case)
    set_after(data, "qb2", changes_ns, VDD)
    print(f"judge: QB[2] turns over at {changes_ns} ns, clk2 falls at 5 ns")
    assert constraints.measure(case, write(tmp_path, data))["adb_hold_read"][0] is passed


def test_a_second_clk2_edge_fails(tmp_path):
    case = CASES["rfen_setup_read"]
    data = clean_run(case)
    time = data["time"] * 1e9
    data["clk2"] = np.where((time > 4.0) & (time < 4.2), 0.0, data["clk2"])
    print("judge: clk2 rises twice")
    with pytest.raises(MeasureError, match="clk2 rises 2 times"):
        constraints.measure(case, write(tmp_path, data))


def test_a_run_that_ends_before_its_sample_fails(tmp_path):
    case = CASES["rfen_setup_read"]
    kept = slice(0, int(round(5.5 / STEP_NS)) + 1)
    data = {name: values[kept] for name, values in clean_run(case).items()}
    print("judge: the run stops at 5.5 ns, before the sample")
    with pytest.raises(MeasureError, match="before its sample"):
        constraints.measure(case, write(tmp_path, data))


def test_a_missing_file_fails(tmp_path):
    print("judge: no data file")
    with pytest.raises(MeasureError, match="can't be read"):
        constraints.measure(CASES["md_setup"], tmp_path / "missing.dat")


def test_a_garbled_file_fails(tmp_path):
    case = CASES["md_setup"]
    path = write(tmp_path, clean_run(case))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    print("judge: a field that is not a number")
    with pytest.raises(MeasureError, match="not a number"):
        constraints.measure(case, path)


def test_a_file_without_a_column_fails(tmp_path):
    case = CASES["md_setup"]
    data = clean_run(case)
    names = [name for name in data if name != "w0q3"]
    print("judge: no column for word 0 bit 3")
    with pytest.raises(MeasureError, match="no column w0q3"):
        constraints.measure(case, write(tmp_path, data, names))


# Bisection

def stand_in(boundaries, crash_at=None):
    """A simulator whose searches pass at or above their boundary (ns)."""
    calls = []

    def run(values, label):
        calls.append((label, dict(values)))
        if label == crash_at:
            raise MeasureError("ngspice in the stand-in: timestep too small")
        return {name: (value >= boundaries[name], "" if value >= boundaries[name] else "late")
                for name, value in values.items()}
    return run, calls


@pytest.mark.parametrize("boundary", [-2.49, -1.234, 0.0, 0.777, 2.49])
def test_bisection_finds_the_boundary_to_its_resolution(boundary):
    case = CASES["rfen_setup_read"]
    run, calls = stand_in({"rfen_setup_read": boundary})
    result = constraints.bisect(case, run)["rfen_setup_read"]
    low, high = case.searches["rfen_setup_read"].bracket
    resolution = (high - low) / 2 ** constraints.STEPS
    print(f"bisect: boundary {boundary} ns found at {result['value_ns']:.4f} ns")
    assert result["decided"]
    assert result["fail_ns"] < boundary <= result["pass_ns"] == result["value_ns"]
    assert result["pass_ns"] - result["fail_ns"] == pytest.approx(resolution)
    assert [step["label"] for step in result["steps"]] == ["upper", "lower"] + [f"step{n}" for n in range(1, 8)]
    assert len(calls) == 2 + constraints.STEPS


def test_lockstep_searches_find_their_own_boundaries():
    case = CASES["address_setup_up"]
    boundaries = {"ada_setup_0_to_7": -1.05, "adb_setup_7_to_0": 0.3}
    run, calls = stand_in(boundaries)
    results = constraints.bisect(case, run)
    print("bisect: two searches in one run")
    for name, boundary in boundaries.items():
        assert results[name]["fail_ns"] < boundary <= results[name]["pass_ns"]
    assert len(calls) == 2 + constraints.STEPS


@pytest.mark.parametrize("boundary, end", [(2.6, "upper"), (-2.6, "lower")])
def test_an_end_of_the_bracket_that_does_not_hold_fails(boundary, end):
    case = CASES["address_setup_up"]
    run, _ = stand_in({"ada_setup_0_to_7": boundary, "adb_setup_7_to_0": 0.3})
    results = constraints.bisect(case, run)
    print(f"bisect: the {end} end is wrong for port A")
    assert not results["ada_setup_0_to_7"]["decided"]
    assert end in results["ada_setup_0_to_7"]["error"]
    assert "value_ns" not in results["ada_setup_0_to_7"]
    assert results["adb_setup_7_to_0"]["decided"]


@pytest.mark.parametrize("crash_at", ["upper", "lower", "step4"])
def test_a_crashed_run_fails_the_search(crash_at):
    case = CASES["md_hold"]
    run, calls = stand_in({"md_hold": 0.2}, crash_at=crash_at)
    result = constraints.bisect(case, run)["md_hold"]
    print(f"bisect: the run {crash_at} crashes")
    assert not result["decided"]
    assert crash_at in result["error"] and "timestep too small" in result["error"]
    assert calls[-1][0] == crash_at


def test_a_missing_file_fails_the_search(tmp_path):
    case = CASES["md_hold"]
    print("bisect: a run that leaves no data")
    result = constraints.bisect(case, lambda values, label: constraints.measure(case, tmp_path / f"{label}.dat"))
    assert not result["md_hold"]["decided"]


@pytest.mark.parametrize("order", [(0.4, -0.2), (-0.2, 0.4)])
def test_summary_takes_the_largest_value_of_a_pin(order):
    results = {f"search{index}": {"pin": "ADA", "kind": "setup", "decided": True, "value_ns": value}
               for index, value in enumerate(order)}
    results["hold"] = {"pin": "ADA", "kind": "hold", "decided": True, "value_ns": -0.7}
    print(f"summary: setups {order}")
    assert constraints.summary(results) == {"setup": {"ADA": 0.4}, "hold": {"ADA": -0.7}}


@pytest.mark.parametrize("first", [True, False])
def test_summary_leaves_a_pin_with_an_undecided_search_open(first):
    decided = {"pin": "RW", "kind": "hold", "decided": True, "value_ns": 0.1}
    undecided = {"pin": "RW", "kind": "hold", "decided": False}
    results = {"one": decided, "two": undecided} if first else {"one": undecided, "two": decided}
    print("summary: one of two searches undecided")
    assert constraints.summary(results)["hold"] == {"RW": None}


# Decks

def alters(lines):
    """{net: [(ns, volts)]} of the alter commands of a run."""
    found = {}
    for line in lines:
        match = re.fullmatch(r"alter @v(\w+)\[pwl\] = \[ (.*) \]", line)
        if match:
            numbers = [float(field) for field in match.group(2).split()]
            found[match.group(1)] = [(numbers[index] * 1e9, numbers[index + 1]) for index in range(0, len(numbers), 2)]
    return found


def half_point(points):
    """The time at which a pwl passes half way between its first and last level."""
    times, volts = zip(*points)
    half = (volts[0] + volts[-1]) / 2
    for (start, low), (end, high) in zip(points, points[1:]):
        if (low - half) * (high - half) < 0:
            return start + (half - low) * (end - start) / (high - low)
    raise AssertionError("the source does not move")


@pytest.mark.parametrize("name", list(CASES))
def test_each_run_moves_its_inputs_at_the_value_searched(name):
    case = CASES[name]
    values = {search: 0.3125 * (index + 1) for index, search in enumerate(case.searches)}
    found = alters(constraints.commands(case, values, VDD, "step1.dat"))
    print(f"deck: {name} at {values}")
    for search_name, search in case.searches.items():
        if search.clock == "clk1":
            edge = case.timing.clk1[1]
        else:
            edge = case.timing.clk2[0] if search.kind == "setup" else case.timing.clk2[1]
        expected = edge - values[search_name] if search.kind == "setup" else edge + values[search_name]
        for net, (before, after) in search.moves.items():
            points = found.pop(net)
            assert half_point(points) == pytest.approx(expected, abs=1e-6)
            assert points[0][1] == before * VDD and points[-1][1] == after * VDD
            assert points[-1][0] - points[-2][0] == pytest.approx(0.125)
    assert found == {}


def test_the_example_edges_of_an_address_setup():
    # clk2 rises through 50% at 3 ns, so a setup of 0.5 ns puts ADA at 50% at 2.5 ns
    case = CASES["address_setup_up"]
    found = alters(constraints.commands(case, {"ada_setup_0_to_7": 0.5, "adb_setup_7_to_0": -1.0}, VDD, "x.dat"))
    print("deck: ADA 0.5 ns before clk2 rises and ADB 1 ns after")
    assert np.allclose(found["ada2"], [(0.0, 0.0), (2.4375, 0.0), (2.5625, VDD)])
    assert np.allclose(found["adb0"], [(0.0, VDD), (3.9375, VDD), (4.0625, 0.0)])


def test_the_example_edges_of_a_data_hold():
    # clk1 falls through 50% at 3.5 ns, so a hold of 0.25 ns moves md at 3.75 ns
    case = CASES["md_hold"]
    found = alters(constraints.commands(case, {"md_hold": 0.25}, VDD, "x.dat"))
    print("deck: md 0.25 ns after clk1 falls")
    assert half_point(found["md0"]) == pytest.approx(3.75)
    assert found["md0"][0][1] == VDD and found["md1"][0][1] == 0.0


@pytest.mark.parametrize("name", list(CASES))
def test_each_deck_drives_every_input_and_its_clocks(name, tmp_path):
    case = CASES[name]
    text = constraints.deck(case, "header.spice", "netlist.spice")
    print(f"deck: {name}")
    assert text.splitlines()[0].startswith("Setup and hold of rf_8x8")
    for net in constraints.INPUTS:
        assert len(re.findall(rf"^v{net} {net} 0 ", text, re.MULTILINE)) == 1, net
    clk2 = re.search(r"^vclk2 clk2 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    rise, fall = case.timing.clk2
    assert clk2[2:10] == [f"{rise - 0.0625:g}n", "0", f"{rise + 0.0625:g}n", "{vdd}",
                          f"{fall - 0.0625:g}n", "{vdd}", f"{fall + 0.0625:g}n", "0"]
    assert "uic" not in text and "option klu noopiter" in text
    assert re.search(r"^xdut (\S+ ){43}vdd vss rf_8x8$", text, re.MULTILINE)


@pytest.mark.parametrize("name", list(CASES))
def test_each_bracket_fits_inside_its_run(name):
    case = CASES[name]
    timing = case.timing
    print(f"deck: the brackets of {name} against its run")
    for search in case.searches.values():
        edges = [constraints.edge_time(search, timing, value) for value in search.bracket]
        assert min(edges) - constraints.RAMP_NS / 2 > 0.25
        assert max(edges) + constraints.RAMP_NS / 2 < timing.stop
        if any(check.when == "sample" for check in case.checks):
            assert timing.stop > timing.clk2[0] + constraints.SAMPLE_NS


def test_a_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    print("main: no SIGNOFF_DIR")
    assert constraints.main() == 1
    assert "missing or garbled" in capsys.readouterr().err


def fake_results(decided):
    results = {}
    for case in CASES.values():
        for name, search in case.searches.items():
            results[name] = {"pin": search.pin, "kind": search.kind, "clock": search.clock, "case": case.name,
                             "bracket_ns": list(search.bracket), "steps": [], "decided": decided}
            if decided:
                results[name].update({"value_ns": 0.25, "pass_ns": 0.25, "fail_ns": 0.2})
            else:
                results[name]["error"] = "the upper end of the bracket, +2.5000 ns, fails"
    return results


@pytest.mark.parametrize("decided", [True, False])
def test_main_writes_every_search_and_fails_on_an_undecided_one(monkeypatch, tmp_path, capsys, decided):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(constraints, "constraints", lambda *arguments: fake_results(decided))
    print(f"main: every search {'decided' if decided else 'undecided'}")
    assert constraints.main() == (0 if decided else 1)
    written = json.loads((tmp_path / "constraints.json").read_text())
    assert set(written["searches"]) == {name for case in CASES.values() for name in case.searches}
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    if decided:
        assert written["setup_ns"]["ADA"] == 0.25 and "ada_setup_ns = 0.2500" in figures
        assert len(figures) == 14
    else:
        assert written["hold_ns"]["MD"] is None and figures == []


def test_a_session_fails_on_an_ngspice_error(tmp_path):
    text = "\n".join(["Stand-in for a session", "v1 a 0 pwl(0 0 1n 0 1.1n 1)", "r1 a 0 1k", ".end", ""])
    session = constraints.Session(tmp_path, text)
    try:
        print("session: a good run, then a transient that ngspice refuses")
        session.send(["alter @v1[pwl] = [ 0 0 2e-9 0 2.1e-9 1 ]", "tran 0.1n 3n", "wrdata good.dat v(a)"])
        assert (tmp_path / "good.dat").exists()
        with pytest.raises(MeasureError):
            session.send(["tran 0.1n 3n 0 1p 1e-30"])
    finally:
        session.close()
