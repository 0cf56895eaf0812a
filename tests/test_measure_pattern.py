"""Tests of the pattern post script and of the pattern files"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "measure"))

import pattern_cases as cases  # noqa: E402
from rapidports.measure import pattern  # noqa: E402
from rapidports.measure.wrdata import MeasureError  # noqa: E402

VDD = cases.VDD


def judge(waves, run="pattern"):
    return pattern.judge(waves.build(), waves.plan, pattern.TIMINGS[run])


def first(waves, kind):
    """The first cycle of a kind (read, write or off) and its expected words."""
    for number, cycle in enumerate(waves.plan):
        if cycle.kind == kind:
            return number, waves.reads[number]
    raise AssertionError(kind)


# The pattern files

def test_the_pattern_compares_at_least_128_bits():
    plan = pattern.cycles(cases.PATTERN)
    assert len(plan) == 16
    assert pattern.checked_bits(plan) >= 128


def test_the_pattern_holds_the_cycles_of_the_plan():
    plan = pattern.cycles(cases.PATTERN)
    kinds = [(cycle.kind, cycle.rw) for cycle in plan]
    assert kinds.count(("read", 0)) == 8
    assert kinds.count(("write", 1)) == 6
    assert kinds.count(("off", 0)) == 1
    assert kinds.count(("off", 1)) == 1

    # Words 0 and 7 are written from md and from y, and read with A and B on different words
    sources = {(cycle.ada, cycle.rfs) for cycle in plan if cycle.kind == "write"}
    assert sources == {(0, 0), (0, 1), (7, 0), (7, 1)}
    assert all(cycle.ada != cycle.adb for cycle in plan if cycle.kind == "read")
    assert {cycle.ada for cycle in plan if cycle.kind == "read"} == {0, 7}


def test_the_disabled_write_would_change_its_word():
    plan = pattern.cycles(cases.PATTERN)
    words = {}
    for cycle in plan:
        if cycle.kind == "write":
            words[cycle.ada] = cycle.data
        elif cycle.kind == "off" and cycle.rw:
            assert cycle.data != words[cycle.ada]
            return
    raise AssertionError("no write with rfen low")


def test_the_all_words_run_writes_a_different_word_to_each_address():
    plan = pattern.cycles(cases.ALL_WORDS)
    writes = [cycle for cycle in plan if cycle.kind == "write"]
    assert sorted(cycle.ada for cycle in writes) == list(range(8))
    assert len({cycle.data for cycle in writes}) == 8
    reads = [cycle for cycle in plan if cycle.kind == "read"]
    assert sorted(cycle.ada for cycle in reads) == list(range(8))
    assert sorted(cycle.adb for cycle in reads) == list(range(8))
    assert all(cycle.ada != cycle.adb for cycle in reads)
    assert pattern.checked_bits(plan) >= 128


def test_a_pattern_of_seven_reads_counts_too_few_bits(tmp_path):
    lines = pattern.cycles(cases.PATTERN)
    kept, dropped = [], False
    for cycle in lines:
        if cycle.kind == "read" and not dropped:
            dropped = True
            continue
        kept.append(cycle)
    path = tmp_path / "short.mem"
    path.write_text("".join(" ".join(f"{value:x}" for value in cycle) + "\n" for cycle in kept))
    assert pattern.checked_bits(pattern.cycles(path)) == 112


@pytest.mark.parametrize("text, message", [
    ("", "holds no cycle"),
    ("// only a comment\n", "holds no cycle"),
    ("1 1 1 0 7 a5\n", "6 fields"),
    ("1 1 1 0 7 a5 3c 0\n", "8 fields"),
    ("1 1 1 0 7 g5 3c\n", "not hexadecimal"),
    ("1 1 1 8 7 a5 3c\n", "above its largest value"),
    ("2 1 1 0 7 a5 3c\n", "above its largest value"),
    ("1 1 1 0 7 1a5 3c\n", "above its largest value"),
    ("1 0 1 0 7 a5 3c\n", "reads word 0 before any write"),
])
def test_a_garbled_pattern_fails(tmp_path, text, message):
    path = tmp_path / "bad.mem"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        pattern.expected(pattern.cycles(path))


def test_a_missing_pattern_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't be read"):
        pattern.cycles(tmp_path / "none.mem")


def test_the_bias_opposes_the_bus():
    plan = pattern.cycles(cases.PATTERN)
    reads, rails = pattern.expected(plan), pattern.bias(plan)
    level = pattern.START_LEVEL
    for read, rail in zip(reads, rails):
        if read is None:
            assert rail["a", 0] == 1 - level
            level = rail["a", 0]
        else:
            assert rail["a", 0] == 1 - (read["a"] & 1)
            level = read["a"] & 1


# A clean run

def clean_release(waves, release=cases.RELEASE):
    """The release that the post script reads from a bus released release ns after clk2 falls.

    The cases hold a bus still from the start of the next cycle, just before clk1 passes 10%.
    """
    fall = waves.clk2_fall(0)
    moving = waves.timing.begin(1) - fall - release
    return waves.clk1_start(1) - fall - pattern.TAU_NS / cases.TAU * moving


@pytest.mark.parametrize("run, path", [("pattern", cases.PATTERN), ("all_words", cases.ALL_WORDS)])
def test_a_clean_run_passes(run, path):
    waves = cases.Waves(run, path)
    figures, _ = judge(waves, run)
    assert figures["mismatches"] == 0
    assert figures["checked_bits"] == 128
    assert figures["hiz_errors"] == 0
    assert figures["hiz_checked"] == 128
    assert figures["bus_release_ns"] == pytest.approx(clean_release(waves), abs=0.002)
    assert figures["cycles"] == 16


def test_a_bus_with_more_than_its_load_reads_late():
    # A bus loaded by more than the deck's 50 fF moves more slowly, so it reads late
    waves = cases.Waves()
    figures, _ = judge(waves)
    assert cases.RELEASE < figures["bus_release_ns"] < cases.RELEASE + 0.1


# Data bits just inside and just past the 90% and 10% levels

@pytest.mark.parametrize("fraction, misses", [(0.901, 0), (0.899, 1)])
def test_a_read_1_just_past_90_percent(fraction, misses):
    waves = cases.Waves()
    number, read = first(waves, "read")
    bit = next(bit for bit in range(8) if read["a"] >> bit & 1)
    sample = waves.sample(number)
    waves.hold(f"qa{bit}", sample - 0.05, sample + 0.05, fraction * VDD)
    figures, notes = judge(waves)
    assert figures["mismatches"] == misses
    if misses:
        assert any(f"QA[{bit}]" in note and "where 1 is expected" in note for note in notes)


@pytest.mark.parametrize("fraction, misses", [(0.099, 0), (0.101, 1)])
def test_a_read_0_just_past_10_percent(fraction, misses):
    waves = cases.Waves()
    number, read = first(waves, "read")
    bit = next(bit for bit in range(8) if not read["b"] >> bit & 1)
    sample = waves.sample(number)
    waves.hold(f"qb{bit}", sample - 0.05, sample + 0.05, fraction * VDD)
    figures, _ = judge(waves)
    assert figures["mismatches"] == misses


# High impedance through the weak bias

@pytest.mark.parametrize("fraction, errors", [(0.49, 0), (0.51, 1)])
def test_a_released_bus_just_short_of_half_the_supply(fraction, errors):
    waves = cases.Waves()
    number, _ = first(waves, "off")
    rail = waves.rails[number]["a", 3]
    sample = waves.sample(number)
    volts = (rail - fraction if rail else fraction) * VDD
    waves.hold("qa3", sample - 0.05, sample + 0.05, volts)
    figures, notes = judge(waves)
    assert figures["hiz_errors"] == errors
    assert figures["mismatches"] == 0
    if errors:
        assert any("QA[3] is still driven" in note for note in notes)


def test_a_bus_driven_through_a_write_is_caught():
    waves = cases.Waves()
    number, _ = first(waves, "write")
    rail = waves.rails[number]["b", 5]
    waves.hold("qb5", waves.timing.begin(number), waves.timing.begin(number + 1), (1 - rail) * VDD)
    figures, _ = judge(waves)
    assert figures["hiz_errors"] == 1


# Release before the next clk1, judged on the bus alone, and the latest release

def driven_bit(waves, port, value):
    number, read = first(waves, "read")
    bit = next(bit for bit in range(8) if (read[port] >> bit & 1) == value)
    return number, bit


@pytest.mark.parametrize("moved, misses", [(0.011, 0), (0.009, 1)])
@pytest.mark.parametrize("value", [0, 1])
def test_a_bus_that_has_just_moved_towards_its_bias(moved, misses, value):
    waves = cases.Waves()
    number, bit = driven_bit(waves, "a", value)
    fall, judged = waves.clk2_fall(number), waves.clk1_start(number + 1)
    toward = 1 if waves.rails[number]["a", bit] else -1
    waves.hold(f"qa{bit}", fall, judged + 0.05, (value + toward * moved) * VDD)
    figures, notes = judge(waves)
    assert figures["mismatches"] == misses
    if misses:
        assert any(f"QA[{bit}] still drives its bus when the next clk1 rises" in note for note in notes)
        assert figures["bus_release_ns"] == pytest.approx(judged - fall, abs=0.002)
    else:
        since = -pattern.TAU_NS * np.log(1 - moved)
        assert figures["bus_release_ns"] == pytest.approx(judged - since - fall, abs=0.002)


def test_a_bus_that_moves_away_from_its_bias_is_still_driven():
    waves = cases.Waves()
    number, bit = driven_bit(waves, "b", 0)
    fall, judged = waves.clk2_fall(number), waves.clk1_start(number + 1)
    toward = 1 if waves.rails[number]["b", bit] else -1
    waves.hold(f"qb{bit}", fall, judged + 0.05, -toward * 0.2 * VDD)
    figures, notes = judge(waves)
    assert figures["mismatches"] == 1
    assert any(f"QB[{bit}] still drives its bus when the next clk1 rises" in note for note in notes)


def test_a_bus_still_driven_when_clk1_rises_is_a_mismatch():
    waves = cases.Waves()
    number, bit = driven_bit(waves, "b", 0)
    waves.hold(f"qb{bit}", waves.clk2_fall(number), waves.clk1_start(number + 1) + 0.05, 0.0)
    figures, notes = judge(waves)
    assert figures["mismatches"] == 1
    assert any(f"QB[{bit}] still drives its bus when the next clk1 rises" in note for note in notes)


@pytest.mark.parametrize("late, later", [(("a", 1), ("b", 6)), (("b", 6), ("a", 1))])
def test_the_latest_release_is_reported_in_either_order(late, later):
    waves = cases.Waves()
    number, _ = first(waves, "read")
    for (port, bit), extra in ((late, 0.1), (later, 0.2)):
        waves.release(number, port, bit, cases.RELEASE + extra)
    figures, notes = judge(waves)
    assert figures["bus_release_ns"] == pytest.approx(clean_release(waves, cases.RELEASE + 0.2), abs=0.002)
    assert f"Q{later[0].upper()}[{later[1]}] sets bus_release_ns" in notes[0]


# Broken runs

def test_a_missing_clk2_edge_fails():
    waves = cases.Waves()
    number = 4
    waves.hold("clk2", waves.clk2_rise(number) - 0.2, waves.clk2_fall(number) + 0.2, 0.0)
    with pytest.raises(MeasureError, match="clk2 rises 15 times"):
        judge(waves)


def test_a_missing_clk1_edge_fails():
    waves = cases.Waves()
    end = waves.clk1_rise(16)
    waves.hold("clk1", end - 0.2, waves.stop + 1, 0.0)
    with pytest.raises(MeasureError, match="clk1 rises 16 times"):
        judge(waves)


def test_a_sample_after_clk2_falls_fails():
    waves = cases.Waves()
    timing = pattern.TIMINGS["pattern"]._replace(sample=4.1)
    with pytest.raises(MeasureError, match="falls after clk2 falls"):
        pattern.judge(waves.build(), waves.plan, timing)


def test_a_run_folder_through_measure(tmp_path):
    cases.write(tmp_path / "pattern.dat", cases.Waves().build())
    figures, _ = pattern.measure(tmp_path, "pattern", cases.PATTERN)
    assert figures["mismatches"] == 0 and figures["checked_bits"] == 128


def test_a_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't be read"):
        pattern.measure(tmp_path, "pattern", cases.PATTERN)


def test_a_data_file_without_a_column_fails(tmp_path):
    data = cases.Waves().build()
    cases.write(tmp_path / "pattern.dat", data)
    text = (tmp_path / "pattern.dat").read_text().replace("qb7", "xxx", 1)
    (tmp_path / "pattern.dat").write_text(text)
    with pytest.raises(MeasureError, match="names no column qb7"):
        pattern.measure(tmp_path, "pattern", cases.PATTERN)


def test_the_wrong_arguments_are_refused(capsys):
    assert pattern.main(["nobench", str(cases.PATTERN)]) == 2
    assert pattern.main(["pattern"]) == 2


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    cases.write(tmp_path / "all_words.dat", cases.Waves("all_words", cases.ALL_WORDS).build())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pattern.main(["all_words", str(cases.ALL_WORDS)]) == 0
    printed = capsys.readouterr().out
    assert "mismatches = 0.000" in printed and "checked_bits = 128.000" in printed


# The decks that benches/pattern_deck.py types out

ROOT = Path(__file__).resolve().parent.parent


def deck_script():
    import importlib.util
    spec = importlib.util.spec_from_file_location("pattern_deck", ROOT / "benches" / "pattern_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sources(text):
    """The piecewise-linear sources of a deck as {node: [(ns, level)]}, with {vdd} as 1."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("v") or " pwl(" not in line:
            continue
        name, node = line.split()[:2]
        fields = line[line.index("pwl(") + 4:line.rindex(")")].split()
        points = []
        for time, level in zip(fields[::2], fields[1::2]):
            seconds = float(time[:-1]) if time.endswith("n") else float(time)
            points.append((seconds, 1.0 if level == "{vdd}" else float(level)))
        found[node] = points
    return found


def level(points, time):
    times, levels = zip(*points)
    return float(np.interp(time, times, levels))


@pytest.mark.parametrize("run", ["pattern", "all_words"])
def test_deck_is_current(run):
    script = deck_script()
    assert (ROOT / "benches" / f"{run}.sp").read_text() == script.deck(run), "run .venv/bin/python benches/pattern_deck.py"


@pytest.mark.parametrize("run", ["pattern", "all_words"])
def test_deck_types_out_every_cycle_of_its_file(run):
    script = deck_script()
    path, _ = script.RUNS[run]
    plan, timing = pattern.cycles(ROOT / path), pattern.TIMINGS[run]
    found = sources((ROOT / "benches" / f"{run}.sp").read_text())
    rails = pattern.bias(plan)
    for number, cycle in enumerate(plan):
        middle = timing.clk2_rise(number) + timing.clk2 / 2
        for name in ("rfen", "rw", "rfs"):
            assert level(found[name], middle) == getattr(cycle, name), (number, name)
        for name in ("ada", "adb"):
            value = sum(int(level(found[f"{name}{bit}"], middle)) << bit for bit in range(3))
            assert value == getattr(cycle, name), (number, name)
        for name in ("md", "y"):
            value = sum(int(level(found[f"{name}{bit}"], middle)) << bit for bit in range(8))
            assert value == getattr(cycle, name), (number, name)
        for port in pattern.PORTS:
            for bit in range(8):
                assert level(found[f"biasq{port}{bit}"], middle) == rails[number][port, bit]

        # clk1 is high at the start of the cycle and clk2 in its middle, never both
        assert level(found["clk1"], timing.clk1_rise(number) + timing.clk1 / 2) == 1
        assert level(found["clk2"], middle) == 1
        assert level(found["clk1"], middle) == 0
        assert level(found["clk2"], timing.clk1_rise(number) + timing.clk1 / 2) == 0


@pytest.mark.parametrize("run", ["pattern", "all_words"])
def test_deck_writes_the_columns_the_post_script_reads(run):
    lines = (ROOT / "benches" / f"{run}.sp").read_text().splitlines()
    written = next(line for line in lines if line.startswith("wrdata ")).split()
    assert written[:2] == ["wrdata", f"{run}.dat"]
    assert set(pattern.columns()) - {"time"} == set(written[2:])
    assert {"set wr_vecnames", "set wr_singlescale", "let supply = v(vdd)"} <= set(lines)
    assert any(line.split()[:2] == ["option", "klu"] for line in lines)


@pytest.mark.parametrize("run", ["pattern", "all_words"])
def test_deck_reaches_only_the_pins(run):
    script = deck_script()
    text = (ROOT / "benches" / f"{run}.sp").read_text()
    assert script.inner_nets(text) == []
    assert not any(line.split()[:1] in ([".ic"], [".nodeset"]) for line in text.splitlines())


def test_a_preloaded_deck_fails():
    # The pattern deck of commit 8b87ec3, before the bench kept to the block's pins
    script = deck_script()
    found = script.inner_nets((ROOT / "tests" / "cases" / "pattern" / "preloaded_pattern.sp").read_text())
    assert any(line.startswith(".ic v(xdut.xarray.xs0.xw0.q)") for line in found)
    assert any(line.startswith("let pga0 = v(xdut.xarray.xs0.xra.pg)") for line in found)
    assert any(line.startswith('let rwla0 = v("xdut.rwla[0]")') for line in found)


@pytest.mark.parametrize("line", [
    ".ic v(qa0)=0",
    ".nodeset v(qa0)=0",
    "let pc = v(xdut.pca_n)",
    'let wordline = v("xdut.rwla[3]")',
    "let latch = V( xdut.xarray.xs2.xwp.d )",
    "meas tran late when v(xdut_xarray_xs0_rbla)=0.9",
    "let across = v(qa0, xdut.xarray.xs0.xra.pg)",
])
def test_a_deck_that_reaches_inside_the_block_fails(line):
    script = deck_script()
    text = (ROOT / "benches" / "pattern.sp").read_text().replace(".control\n", f".control\n{line}\n", 1)
    assert script.inner_nets(text) == [line]


def test_the_deck_script_refuses_an_inner_probe(monkeypatch):
    script = deck_script()
    monkeypatch.setattr(script, "columns", lambda: ["time", "supply", "v(xdut.pca_n)"])
    with pytest.raises(ValueError, match="reaches inside the block"):
        script.deck("pattern")


@pytest.mark.parametrize("run", ["pattern", "all_words"])
def test_deck_powers_up_before_the_first_cycle(run):
    script = deck_script()
    lines = (ROOT / "benches" / f"{run}.sp").read_text().splitlines()
    option = next(line for line in lines if line.split()[:2] == ["option", "klu"])
    assert f"ramptime={script.ns(script.POWER_UP_NS)}" in option.split()
    assert next(line for line in lines if line.startswith("tran ")).split()[-1] == "uic"
    assert script.POWER_UP_NS < pattern.TIMINGS[run].start


def test_the_deck_script_refuses_a_power_up_into_the_first_cycle(monkeypatch):
    script = deck_script()
    monkeypatch.setattr(script, "POWER_UP_NS", pattern.TIMINGS["pattern"].start)
    with pytest.raises(ValueError, match="past the first cycle"):
        script.deck("pattern")


@pytest.mark.parametrize("driven, end", [(0.9, 1.8), (1.8, 1.9)])
def test_a_bus_at_its_bias_rail_counts_as_released_at_clk2(driven, end):
    # A bus that has moved all the way to its rail, or that was driven at the rail itself,
    # leaves no room to time: its release counts from clk2 falling, with no division by zero
    time = np.array([0.0, 1.0, 2.0])
    bus = np.array([driven, driven, end])
    assert pattern.released(time, bus, driven, 1, VDD, 1.0, 2.0) == 0.0
