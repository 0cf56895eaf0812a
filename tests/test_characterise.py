"""Characterisation decks and measurements"""

import json
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

from rapidports.views import characterise
from rapidports.views.characterise import MeasureError

VDD = 1.8
STOP_NS, STEP_NS = 17.0, 0.05

# clk2 rises from 1.0 and 11.0 ns and falls from 5.0 and 15.0 ns in 0.125 ns, as in a read deck
# at a transition of 0.1 ns, so it passes 0.9 V at 1.0625, 5.0625, 11.0625 and 15.0625 ns
CLK2_RAMP_NS = 0.125
CLK2_PULSES = ((1.0, 5.0), (11.0, 15.0))
RISES = [rise + CLK2_RAMP_NS / 2 for rise, _ in CLK2_PULSES]
FALLS = [fall + CLK2_RAMP_NS / 2 for _, fall in CLK2_PULSES]

# Port A reads word 0 (0x00) and port B word 7 (0xff), and then the other way round
READ = {("a", 0): 0, ("b", 0): 1, ("a", 1): 1, ("b", 1): 0}
WORDS_READ = {("a", 0): 0, ("b", 0): 7, ("a", 1): 7, ("b", 1): 0}

# Each driver turns on 0.3 ns after clk2 rises, in 0.1 ns
TURN_ON_NS, TURN_ON_RAMP_NS = 0.3, 0.1


class Drive(NamedTuple):
    lag: float            # clk2 at 50% to the start of the output's ramp (ns)
    ramp: float           # the output's ramp from rail to rail (ns)
    off: float            # clk2 falling at 50% to the start of the driver's turn-off (ns)
    off_ramp: float = 0.2
    reach: float = 1.0    # share of the swing the output covers
    left: float = 0.0     # share of the supply the driver's gate stays on by after its turn-off


# Drives of the hand calculation, by port and evaluation
HAND = {
    ("a", 0): Drive(lag=0.70, ramp=0.30, off=0.30),
    ("a", 1): Drive(lag=0.90, ramp=0.40, off=0.25),
    ("b", 0): Drive(lag=0.95, ramp=0.35, off=0.27),
    ("b", 1): Drive(lag=0.75, ramp=0.25, off=0.32),
}


def names():
    columns = ["time", "supply", "clk2"]
    for port in "ab":
        for bit in range(8):
            columns += [f"q{port}{bit}", f"pg{port}{bit}", f"ng{port}{bit}"]
    return columns


def waveform(points, grid):
    times, volts = zip(*points)
    return np.interp(grid, times, volts)


def clock_points(pulses):
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise, 0.0), (rise + CLK2_RAMP_NS, VDD)]
        if fall is not None:
            points += [(fall, VDD), (fall + CLK2_RAMP_NS, 0.0)]
    return points + [(STOP_NS, points[-1][1])]


def every_bit(port, bit, evaluation):
    return READ[port, evaluation]


def stored(pattern):
    """The value that each bit reads with words 0 and 7 at pattern."""
    def values(port, bit, evaluation):
        return pattern[WORDS_READ[port, evaluation]] >> bit & 1
    return values


def bus_points(port, bit, drives, values=every_bit):
    """The output, pull-up gate and pull-down gate of one bus over both evaluations."""
    output = [(0.0, (1 - values(port, bit, 0)) * VDD)]
    gates = {"pg": [(0.0, VDD)], "ng": [(0.0, 0.0)]}
    for evaluation in (0, 1):
        drive = drives(port, bit, evaluation)
        value = values(port, bit, evaluation)

        # Ramp the output towards the value read
        before = output[-1][1]
        after = before + drive.reach * (value * VDD - before)
        start = RISES[evaluation] + drive.lag
        output += [(start, before), (start + drive.ramp, after)]

        # Turn the driver of that value on and off again
        gate, on, off = ("pg", 0.0, VDD) if value else ("ng", VDD, 0.0)
        held = gates[gate][-1][1]
        rest = off + drive.left * (on - off)
        start = RISES[evaluation] + TURN_ON_NS
        gates[gate] += [(start, held), (start + TURN_ON_RAMP_NS, on)]
        start = FALLS[evaluation] + drive.off
        gates[gate] += [(start, on), (start + drive.off_ramp, rest)]
    return [points + [(STOP_NS, points[-1][1])] for points in (output, gates["pg"], gates["ng"])]


def write_read(folder, drives=None, pulses=CLK2_PULSES, values=every_bit):
    """read.dat of straight ramps, in seconds as ngspice writes it."""
    drives = drives or (lambda port, bit, evaluation: HAND[port, evaluation])
    curves = [clock_points(pulses)]
    for port in "ab":
        for bit in range(8):
            curves += bus_points(port, bit, drives, values)

    # Sample on a coarse grid and at every corner of the ramps
    corners = [time for points in curves for time, _ in points]
    grid = np.unique(np.round(np.concatenate([np.arange(0, STOP_NS + STEP_NS / 2, STEP_NS), corners]), 9))
    columns = [grid * 1e-9, np.full(grid.size, VDD)] + [waveform(points, grid) for points in curves]
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "read.dat", np.column_stack(columns), fmt="%.10e", header=" ".join(names()), comments="")
    return folder


def with_bits(extra):
    """Drives of the hand calculation with bits 0 and 7 later by extra[bit] in every step."""
    def drives(port, bit, evaluation):
        drive = HAND[port, evaluation]
        late = extra.get(bit, 0.0)
        return drive._replace(lag=drive.lag + late, ramp=drive.ramp + late, off=drive.off + late)
    return drives


def with_one(port, bit, evaluation, **change):
    def drives(other_port, other_bit, other_evaluation):
        drive = HAND[other_port, other_evaluation]
        if (other_port, other_bit, other_evaluation) == (port, bit, evaluation):
            drive = drive._replace(**change)
        return drive
    return drives


# Read arcs

def test_read_arcs_against_hand_calculation(tmp_path):
    # Every bit of a bus moves alike. Each delay is lag + ramp / 2 from clk2 at 0.9 V, each
    # transition 0.8 * ramp, and each release off + 0.9 * 0.2 ns from clk2 falling through 0.9 V.
    # QA falls in evaluation 0 from 1.8 V at 1.0625 + 0.70 = 1.7625 ns to 0 at 2.0625 ns:
    #   delay_fall 0.70 + 0.15 = 0.850 ns, transition_fall 0.8 * 0.30 = 0.240 ns. NGA turns off from
    #   5.0625 + 0.30 ns, so the bus that read 0 releases in 0.30 + 0.18 = 0.480 ns (disable_rise).
    # QA rises in evaluation 1 from 11.0625 + 0.90 ns in 0.40 ns: delay_rise 0.90 + 0.20 = 1.100 ns,
    #   transition_rise 0.320 ns. PGA turns off from 15.0625 + 0.25 ns: disable_fall 0.430 ns.
    # QB rises in evaluation 0 from 1.0625 + 0.95 ns in 0.35 ns: delay_rise 0.95 + 0.175 = 1.125 ns,
    #   transition_rise 0.280 ns. PGB turns off from 5.0625 + 0.27 ns: disable_fall 0.450 ns.
    # QB falls in evaluation 1 from 11.0625 + 0.75 ns in 0.25 ns: delay_fall 0.75 + 0.125 = 0.875 ns,
    #   transition_fall 0.200 ns. NGB turns off from 15.0625 + 0.32 ns: disable_rise 0.500 ns.
    print("read_arcs: every table of QA and QB against the hand calculation")
    arcs = characterise.read_arcs(write_read(tmp_path))
    expected = {
        "a": {"delay_rise": 1.100, "delay_fall": 0.850, "transition_rise": 0.320, "transition_fall": 0.240,
              "disable_rise": 0.480, "disable_fall": 0.430},
        "b": {"delay_rise": 1.125, "delay_fall": 0.875, "transition_rise": 0.280, "transition_fall": 0.200,
              "disable_rise": 0.500, "disable_fall": 0.450},
    }
    assert set(arcs) == {"a", "b"}
    for port, tables in expected.items():
        assert set(arcs[port]) == set(tables)
        for key, value in tables.items():
            assert arcs[port][key] == pytest.approx(value, abs=0.001), f"{key} of port {port}"


@pytest.mark.parametrize("pattern, passes", [(1, True), (0, False)])
def test_read_arcs_follow_the_stored_words(tmp_path, pattern, passes):
    # With words 0x55 and 0xaa the bits of a bus move opposite ways, each as the hand calculation
    # has it for its value and evaluation; read as 0x00 and 0xff, half the bits never cross.
    print(f"read_arcs: a run with words 0x55 and 0xaa read as words {characterise.PATTERNS[pattern]}")
    folder = write_read(tmp_path, values=stored(characterise.PATTERNS[1]))
    if not passes:
        with pytest.raises(MeasureError, match="does not pass"):
            characterise.read_arcs(folder, characterise.PATTERNS[pattern])
        return
    arcs = characterise.read_arcs(folder, characterise.PATTERNS[pattern])

    # Each bus reads both values in each evaluation, so each table takes the later evaluation
    assert arcs["a"]["delay_rise"] == pytest.approx(1.100, abs=0.001)
    assert arcs["a"]["delay_fall"] == pytest.approx(1.100, abs=0.001)
    assert arcs["b"]["delay_rise"] == pytest.approx(1.125, abs=0.001)
    assert arcs["b"]["transition_fall"] == pytest.approx(0.280, abs=0.001)


@pytest.mark.parametrize("bit_0, bit_7", [(0.03, 0.01), (0.01, 0.03)])
def test_read_arcs_take_the_latest_bit(tmp_path, bit_0, bit_7):
    # Bits 0 and 7 start their ramps and turn-offs later and ramp more slowly by the given time,
    # so the later of the two adds 1.5 times it to each delay, 0.8 times to each transition and
    # once to each release.
    late = max(bit_0, bit_7)
    print(f"read_arcs: bit 0 later by {bit_0} ns and bit 7 by {bit_7} ns, so each table takes {late} ns")
    arcs = characterise.read_arcs(write_read(tmp_path, with_bits({0: bit_0, 7: bit_7})))
    assert arcs["a"]["delay_rise"] == pytest.approx(1.100 + 1.5 * late, abs=0.001)
    assert arcs["a"]["delay_fall"] == pytest.approx(0.850 + 1.5 * late, abs=0.001)
    assert arcs["b"]["delay_rise"] == pytest.approx(1.125 + 1.5 * late, abs=0.001)
    assert arcs["b"]["delay_fall"] == pytest.approx(0.875 + 1.5 * late, abs=0.001)
    assert arcs["a"]["transition_rise"] == pytest.approx(0.320 + 0.8 * late, abs=0.001)
    assert arcs["b"]["transition_fall"] == pytest.approx(0.200 + 0.8 * late, abs=0.001)
    assert arcs["a"]["disable_rise"] == pytest.approx(0.480 + late, abs=0.001)
    assert arcs["b"]["disable_fall"] == pytest.approx(0.450 + late, abs=0.001)


@pytest.mark.parametrize("after_0, after_1", [(0.6, 0.2), (0.2, 0.6)])
def test_disable_sense_follows_the_value_read(tmp_path, after_0, after_1):
    # A bus that read 0 goes from 0 to high impedance, Liberty's rise of the disable arc, and one
    # that read 1 its fall. Each release is the turn-off start plus 0.9 * 0.2 ns.
    print(f"read_arcs: buses that read 0 release from {after_0} ns and buses that read 1 from {after_1} ns")

    def drives(port, bit, evaluation):
        return HAND[port, evaluation]._replace(off=after_1 if READ[port, evaluation] else after_0)

    arcs = characterise.read_arcs(write_read(tmp_path, drives))
    for port in "ab":
        assert arcs[port]["disable_rise"] == pytest.approx(after_0 + 0.18, abs=0.001)
        assert arcs[port]["disable_fall"] == pytest.approx(after_1 + 0.18, abs=0.001)


@pytest.mark.parametrize("port, bit, evaluation", [("a", 3, 1), ("b", 4, 1)])
@pytest.mark.parametrize("reach, passes", [(0.905, True), (0.895, False)])
def test_output_short_of_ninety_percent(tmp_path, port, bit, evaluation, reach, passes):
    # QA[3] rises and QB[4] falls in evaluation 1, and stops short of the far rail by 1 - reach of
    # the swing, so it passes 90% of its swing only when reach is above 0.9
    name = f"Q{port.upper()}[{bit}]"
    print(f"read_arcs: {name} covers {reach:.1%} of its swing in evaluation {evaluation}")
    folder = write_read(tmp_path, with_one(port, bit, evaluation, reach=reach))
    if passes:
        characterise.read_arcs(folder)
        return
    with pytest.raises(MeasureError, match=re.escape(f"{name} in evaluation {evaluation} does not pass")):
        characterise.read_arcs(folder)


@pytest.mark.parametrize("port, bit, evaluation", [("a", 2, 0), ("b", 6, 0), ("b", 5, 1)])
@pytest.mark.parametrize("left, passes", [(0.09, True), (0.11, False)])
def test_driver_still_on_at_the_window_end(tmp_path, port, bit, evaluation, left, passes):
    # NGA2 (evaluation 0, until clk2 rises again), PGB6 (evaluation 0) and NGB5 (evaluation 1, until
    # the end of the data) turn off only to within left of the supply of their on level
    name = f"Q{port.upper()}[{bit}]"
    print(f"read_arcs: the driver of {name} stays {left:.0%} of the supply on after evaluation {evaluation}")
    folder = write_read(tmp_path, with_one(port, bit, evaluation, left=left))
    if passes:
        characterise.read_arcs(folder)
        return
    with pytest.raises(MeasureError, match=re.escape(f"output devices of {name} in evaluation {evaluation} are still on")):
        characterise.read_arcs(folder)


@pytest.mark.parametrize("pulses, rises, falls", [
    (((1.0, 5.0), (11.0, None)), 2, 1),
    (((1.0, None),), 1, 0),
    (((1.0, 5.0),), 1, 1),
])
def test_clk2_edge_missing(tmp_path, pulses, rises, falls):
    print(f"read_arcs: clk2 rises {rises} and falls {falls} times")
    folder = write_read(tmp_path, pulses=pulses)
    with pytest.raises(MeasureError, match=f"clk2 rises {rises} and falls {falls} times"):
        characterise.read_arcs(folder)


@pytest.mark.parametrize("garble, message", [
    (lambda text: None, "can't be read"),
    (lambda text: "", "empty"),
    (lambda text: text.replace(" ngb5", " ngbx", 1), "names no column ngb5"),
    (lambda text: text.replace("e-09", "e-O9", 1), "not a number"),
    (lambda text: text[:text.rindex(" ")] + "\n", "fields where the header has"),
    (lambda text: text.replace("1.8000000000e+00", "nan", 1), "nan or inf"),
])
def test_read_dat_missing_or_garbled(tmp_path, garble, message):
    print(f"read_arcs: a read.dat that fails with '{message}'")
    path = write_read(tmp_path) / "read.dat"
    text = garble(path.read_text())
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(MeasureError, match=re.escape(message)):
        characterise.read_arcs(tmp_path)


# Pin capacitance and leakage

def write_pins(folder, pulses, inside=None):
    """pins.dat sampled every 10 ps with a triangle of current per pin, {input: (start ns, peak A)}.

    inside={input: n} keeps n samples in that input's window, none of them on its ends, since
    a time read back from seconds can land either side of an end.
    """
    count = len(characterise.INPUTS)
    grid = np.round(np.arange(0, (count + 1) * 100 + 1) * 0.01, 9)
    for name, kept in (inside or {}).items():
        start = characterise.INPUTS.index(name) + 1.0
        window = np.flatnonzero((grid >= start) & (grid <= start + 1.0))
        grid = np.delete(grid, np.concatenate([window[:1], window[1 + kept:]]))
    columns = [grid * 1e-9, np.full(grid.size, VDD)]
    for name in characterise.INPUTS:
        if name in pulses:
            start, peak = pulses[name]
            columns.append(np.interp(grid, [0, start, start + 0.1, start + 0.2, 100], [0, 0, peak, 0, 0]))
        else:
            columns.append(np.zeros(grid.size))
    header = "time supply " + " ".join(f"i{name}" for name in characterise.INPUTS)
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "pins.dat", np.column_stack(columns), fmt="%.10e", header=header, comments="")
    return folder


@pytest.mark.parametrize("name, pin", [("md0", "MD[0]"), ("rfen", "RFEN"), ("clk2", "CLK2")])
def test_pin_capacitance_against_hand_calculation(tmp_path, name, pin):
    # A triangle of 90 uA peak and 0.2 ns base carries 0.5 * 90e-6 * 0.2e-9 = 9 fC, which over
    # 1.8 V is 0.005 pF. It starts 0.3 ns into the pin's own window.
    start = characterise.INPUTS.index(name) + 1.3
    print(f"pin_capacitance: 9 fC into {pin} from {start} ns gives 0.005 pF")
    found = characterise.pin_capacitance(write_pins(tmp_path, {name: (start, 90e-6)}))
    assert set(found) == set(characterise.PIN_NAMES)
    assert found[pin] == pytest.approx(0.005, abs=1e-7)
    assert all(value == 0 for other, value in found.items() if other != pin)


@pytest.mark.parametrize("kept, passes", [(3, True), (2, False)])
def test_pin_window_with_too_few_samples(tmp_path, kept, passes):
    print(f"pin_capacitance: the window of ADA[1] holds {kept} samples")
    folder = write_pins(tmp_path, {}, inside={"ada1": kept})
    if passes:
        assert characterise.pin_capacitance(folder)["ADA[1]"] == 0
        return
    with pytest.raises(MeasureError, match=re.escape("fewer than three samples in the window of ADA[1]")):
        characterise.pin_capacitance(folder)


def test_pins_dat_missing(tmp_path):
    print("pin_capacitance: no pins.dat")
    with pytest.raises(MeasureError, match="can't be read"):
        characterise.pin_capacitance(tmp_path)


def write_leakage(folder, times, current):
    folder.mkdir(parents=True, exist_ok=True)
    times = np.asarray(times, dtype=float)
    table = np.column_stack([times * 1e-9, np.full(times.size, VDD), current(times)])
    np.savetxt(folder / "leakage.dat", table, fmt="%.10e", header="time supply current", comments="")
    return folder


def test_leakage_of_constant_current(tmp_path):
    print("leakage: 2.5 nA throughout gives 2.5 nA")
    folder = write_leakage(tmp_path, np.arange(31) * 0.1, lambda times: np.full(times.size, 2.5e-9))
    assert characterise.leakage(folder) == pytest.approx(2.5, abs=1e-6)


def test_leakage_averages_the_last_nanosecond(tmp_path):
    # 100 nA until 1.9 ns falls to 2.5 nA at 1.95 ns, before the last nanosecond starts at 2 ns
    print("leakage: a start-up current of 100 nA is left out")
    folder = write_leakage(tmp_path, np.arange(61) * 0.05,
                           lambda times: np.interp(times, [0, 1.9, 1.95, 3], [100e-9, 100e-9, 2.5e-9, 2.5e-9]))
    assert characterise.leakage(folder) == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("times, passes", [((0, 1, 2.2, 2.5, 3), True), ((0, 1, 2.2, 3), False)])
def test_leakage_with_too_few_samples(tmp_path, times, passes):
    print(f"leakage: samples at {times} ns")
    folder = write_leakage(tmp_path, times, lambda times: np.full(times.size, 2.5e-9))
    if passes:
        assert characterise.leakage(folder) == pytest.approx(2.5, abs=1e-6)
        return
    with pytest.raises(MeasureError, match="fewer than three samples"):
        characterise.leakage(folder)


def test_leakage_dat_missing(tmp_path):
    print("leakage: no leakage.dat")
    with pytest.raises(MeasureError, match="can't be read"):
        characterise.leakage(tmp_path)


# Read deck

def pwl(deck, source):
    """The (ns, value) points of a source's pwl in a deck."""
    line = next(line for line in deck.splitlines() if line.startswith(f"{source} "))
    fields = re.search(r"pwl\((.*)\)", line).group(1).split()
    points = []
    for time, value in zip(fields[::2], fields[1::2]):
        points.append((float(time.rstrip("n")), 1 if value == "{vdd}" else 0 if value == "0" else value))
    return points


def initial_conditions(deck):
    found = {}
    for line in deck.splitlines():
        if line.startswith(".ic "):
            found.update(re.findall(r"v\(([^)]+)\)=(\S+)", line))
    return {node: {"{vdd}": 1, "0": 0}[value] for node, value in found.items()}


def deck(slew=0.1, load=0.05, stored=characterise.PATTERNS[0]):
    return characterise.read_deck("header.spice", "rf_8x8.spice", slew, load, stored)


@pytest.mark.parametrize("slew", [0.05, 0.1, 0.4])
def test_read_deck_clk2_ramp(slew):
    # A straight ramp spends 0.8 of its length between 10% and 90%
    print(f"read_deck: clk2 ramps in {slew / 0.8} ns for a transition of {slew} ns")
    points = pwl(deck(slew=slew), "vclk2")
    assert [value for _, value in points] == [0, 0, 1, 1, 0, 0, 1, 1, 0]
    ramps = [points[index + 1][0] - points[index][0] for index in (1, 3, 5, 7)]
    assert ramps == pytest.approx([slew / 0.8] * 4, abs=1e-6)
    assert [points[index][0] for index in (1, 3, 5, 7)] == [1.0, 5.0, 11.0, 15.0]


@pytest.mark.parametrize("load", [0.01, 0.05, 0.15])
def test_read_deck_loads_every_output(load):
    print(f"read_deck: {load} pF on each of the 16 outputs")
    text = deck(load=load)
    instance = next(line for line in text.splitlines() if line.startswith("xdut ")).split()
    outputs = instance[-19:-3]
    assert outputs == [f"q{port}{bit}" for port in "ab" for bit in range(8)]
    capacitors = {}
    for line in text.splitlines():
        if line.lower().startswith("c"):
            name, plus, minus, value = line.split()
            assert minus == "0"
            capacitors.setdefault(plus, []).append(float(value.rstrip("p")))
    assert capacitors == {output: [load] for output in outputs}


@pytest.mark.parametrize("stored", characterise.PATTERNS)
def test_read_deck_buses_start_opposite_and_read_both_values(stored):
    print(f"read_deck: with words {stored} each bus starts at the opposite of its first read, and reads a 0 and a 1")
    text = deck(stored=stored)
    levels = initial_conditions(text)
    clock = pwl(text, "vclk2")
    for port in "ab":
        words = []
        for evaluation in (0, 1):
            words.append(sum(pwl(text, f"vad{port}{bit}")[-1 if evaluation else 0][1] << bit for bit in range(3)))
        for bit in range(3):
            change = [time for time, _ in pwl(text, f"vad{port}{bit}")[1:]]
            assert clock[4][0] < min(change) and max(change) < clock[5][0]
        for bit in range(8):
            for word in words:
                assert levels[f"xdut.xarray_xs{bit}_xw{word}_qb"] == 1 - levels[f"xdut.xarray_xs{bit}_xw{word}_q"]
            assert [levels[f"xdut.xarray_xs{bit}_xw{word}_q"] for word in (0, 7)] == [stored[0] >> bit & 1, stored[7] >> bit & 1]
            read = [levels[f"xdut.xarray_xs{bit}_xw{word}_q"] for word in words]
            assert sorted(read) == [0, 1], f"Q{port.upper()}[{bit}] reads {read}"
            assert levels[f"q{port}{bit}"] == 1 - read[0]


def solver_lines(text):
    return [line for line in text.splitlines() if line.startswith(("option ", "tran "))]


def test_read_deck_takes_the_access_bench_solver_settings():
    print("read_deck: the solver's options and time steps of benches/access.sp")
    bench = (Path(__file__).resolve().parents[1] / "benches" / "access.sp").read_text()
    assert solver_lines(deck()) == solver_lines(bench)
    assert solver_lines(deck()) == ["option klu noopiter trtol=0.1", "tran 50p 17n 0 250p"]


@pytest.mark.parametrize("step, line", [(5, "tran 5p 17n 0 5p"), (100, "tran 50p 17n 0 100p")])
def test_read_deck_with_a_shorter_longest_step(step, line):
    print(f"read_deck: steps of at most {step} ps")
    text = characterise.read_deck("header.spice", "rf_8x8.spice", 0.05, 0.01, max_step_ps=step)
    assert solver_lines(text) == ["option klu noopiter trtol=0.1", line]


# Runs and main

def table_value(row, column):
    return 0.9 + 0.1 * row + 0.02 * column


def fake_simulate(decks):
    """A stand-in for ngspice that writes each run's data by its folder's name."""
    def simulate(folder, text):
        decks[folder.name] = text
        if folder.name.startswith("read_"):
            row, column, pattern = map(int, folder.name.split("_")[1:])

            # Delay QA's rise by the table's position with words 0x00 and 0xff
            def drives(port, bit, evaluation):
                drive = HAND[port, evaluation]
                if (port, evaluation) == ("a", 1):
                    drive = drive._replace(lag=table_value(row, column) - drive.ramp / 2)
                return drive

            # With 0x55 and 0xaa, rise 0.05 ns earlier on QA and at 1.175 ns on QB
            values = stored(characterise.PATTERNS[1])

            def neighbours(port, bit, evaluation):
                drive = HAND[port, evaluation]
                if values(port, bit, evaluation):
                    delay = table_value(row, column) - 0.05 if port == "a" else 1.175
                    drive = drive._replace(lag=delay - drive.ramp / 2)
                return drive
            if pattern:
                write_read(folder, neighbours, values=values)
            else:
                write_read(folder, drives)
        elif folder.name == "pins":
            write_pins(folder, {"rw": (characterise.INPUTS.index("rw") + 1.3, 90e-6)})
        else:
            state = int(folder.name[-1])
            write_leakage(folder, np.arange(31) * 0.1, lambda times: np.full(times.size, (2.0 + state) * 1e-9))
        return folder
    return simulate


def test_characterise_fills_tables_by_slew_and_load(tmp_path, monkeypatch):
    # QA's delay_rise reads 0.9 + 0.1 * row + 0.02 * column with words 0x00 and 0xff and 0.05 ns
    # less with 0x55 and 0xaa, so a table read across is caught. QB rises at 1.125 ns with the
    # first words and at 1.175 ns with the second, so each bus takes the later of the two runs
    # from another pair of words.
    print("characterise: eighteen read runs fill each table with rows by clk2 transition and columns by load")
    decks = {}
    monkeypatch.setattr(characterise, "simulate", fake_simulate(decks))
    result = characterise.characterise(tmp_path, "header.spice", "rf_8x8.spice")
    assert result["slews_ns"] == [0.05, 0.1, 0.4]
    assert result["loads_pf"] == [0.01, 0.05, 0.15]
    for row, slew in enumerate(result["slews_ns"]):
        for column, load in enumerate(result["loads_pf"]):
            titles = [decks[f"read_{row}_{column}_{pattern}"].splitlines()[0] for pattern in (0, 1)]
            assert titles == [f"Read arcs of rf_8x8, clk2 transition {slew} ns, load {load} pF, words 0x{first:02x} and 0x{second:02x}"
                              for first, second in ((0x00, 0xFF), (0x55, 0xAA))]
            assert result["arcs"]["QA"]["delay_rise"][row][column] == pytest.approx(table_value(row, column), abs=0.001)
            assert result["arcs"]["QB"]["delay_rise"][row][column] == pytest.approx(1.175, abs=0.001)
            assert result["arcs"]["QA"]["disable_rise"][row][column] == pytest.approx(0.480, abs=0.001)
    assert result["capacitance_pf"]["RW"] == pytest.approx(0.005, abs=1e-6)
    assert result["capacitance_pf"]["RFEN"] == 0
    assert result["leakage_na"] == pytest.approx({"0": 2.0, "1": 3.0})
    assert "every bit at 1" in decks["leakage_1"].splitlines()[0]


ENVIRONMENT = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "rf_8x8.spice",
               "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", *ENVIRONMENT])
def test_main_without_environment(tmp_path, monkeypatch, capsys, missing):
    print(f"characterise: main without {missing}")
    for name, value in (ENVIRONMENT | {"SIGNOFF_DIR": str(tmp_path)}).items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    monkeypatch.setattr(characterise, "characterise", lambda *arguments: pytest.fail("characterise ran"))
    assert characterise.main() == 1
    assert missing in capsys.readouterr().err
    assert not (tmp_path / "liberty.json").exists()


def test_main_with_garbled_supply(tmp_path, monkeypatch, capsys):
    print("characterise: main with SIGNOFF_VDD of 1.8V")
    for name, value in (ENVIRONMENT | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8V"}).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(characterise, "characterise", lambda *arguments: pytest.fail("characterise ran"))
    assert characterise.main() == 1
    assert "missing or garbled" in capsys.readouterr().err


def test_main_with_failed_measurement(tmp_path, monkeypatch, capsys):
    print("characterise: main with a measurement that fails")
    for name, value in (ENVIRONMENT | {"SIGNOFF_DIR": str(tmp_path)}).items():
        monkeypatch.setenv(name, value)

    def fail(*arguments):
        raise MeasureError("read.dat: the file is empty")
    monkeypatch.setattr(characterise, "characterise", fail)
    assert characterise.main() == 1
    assert "read.dat: the file is empty" in capsys.readouterr().err
    assert not (tmp_path / "liberty.json").exists()


@pytest.mark.parametrize("qa, qb", [(1.20, 1.19), (1.19, 1.20)])
def test_main_writes_liberty_json_and_the_later_bus(tmp_path, monkeypatch, capsys, qa, qb):
    print(f"characterise: main prints the later of QA at {qa} ns and QB at {qb} ns")
    for name, value in (ENVIRONMENT | {"SIGNOFF_DIR": str(tmp_path)}).items():
        monkeypatch.setenv(name, value)

    def tables(bench):
        arcs = {key: [[0.5] * 3 for _ in range(3)] for key in
                ("delay_rise", "delay_fall", "transition_rise", "transition_fall", "disable_rise", "disable_fall")}
        arcs["delay_rise"][1][1] = bench
        return arcs
    result = {"slews_ns": [0.05, 0.1, 0.4], "loads_pf": [0.01, 0.05, 0.15],
              "arcs": {"QA": tables(qa), "QB": tables(qb)}, "capacitance_pf": {}, "leakage_na": {"0": 1.0, "1": 1.0}}
    monkeypatch.setattr(characterise, "characterise", lambda *arguments: json.loads(json.dumps(result)))
    assert characterise.main() == 0
    written = json.loads((tmp_path / "liberty.json").read_text())
    assert (written["corner"], written["vdd"], written["temp"]) == ("tt", 1.8, 27.0)
    assert written["arcs"] == result["arcs"]
    assert "delay_rise_ns = 1.2000" in capsys.readouterr().out
