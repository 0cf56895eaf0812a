"""Pattern post script cases

Builds the columns of a pattern or all-words run from the cycles of a pattern file, as
straight ramps between set levels, so that each test can move one edge or one level of
an otherwise clean run. Nothing here is simulated.
"""

from pathlib import Path

import numpy as np

from rapidports.measure.pattern import BITS, PORTS, START_LEVEL, TIMINGS, WORDS, bias, columns, cycles, expected

ROOT = Path(__file__).resolve().parents[3]
PATTERN = ROOT / "tests" / "cases" / "pattern" / "corner_words.mem"
ALL_WORDS = ROOT / "tests" / "cases" / "pattern" / "all_words.mem"
VDD = 1.8
STEP, EDGE, RAMP = 0.01, 0.125, 0.1
ACCESS, RELEASE, TURN_ON = 1.5, 0.6, 0.3
WORDLINE_RISE, WORDLINE_FALL = 0.5, 0.6
PRECHARGE_DELAY = 0.1
TAU = 2.75


class Waves:
    """Breakpoints of every column, from which the sampled columns are built."""

    def __init__(self, run="pattern", path=PATTERN):
        self.plan, self.timing = cycles(path), TIMINGS[run]
        self.reads, self.rails = expected(self.plan), bias(self.plan)
        self.stop = self.timing.clk1_rise(len(self.plan)) + 2 * EDGE
        self.time = np.arange(0.0, self.stop + STEP / 2, STEP)
        self.points = {}
        self.overrides = {}

    def clk2_rise(self, number):
        return self.timing.clk2_rise(number) + EDGE / 2

    def clk2_fall(self, number):
        return self.timing.clk2_rise(number) + self.timing.clk2 + EDGE / 2

    def clk1_rise(self, number):
        return self.timing.clk1_rise(number) + EDGE / 2

    def sample(self, number):
        return self.clk2_rise(number) + self.timing.sample

    def build(self):
        """The columns in volts and seconds, as wrdata would give them."""
        data = {"time": self.time * 1e-9, "supply": np.full_like(self.time, VDD)}
        data["clk1"] = self.pulses([(self.clk1_rise(n), self.clk1_rise(n) + self.timing.clk1) for n in range(len(self.plan))]
                                   + [(self.clk1_rise(len(self.plan)), self.stop + 1)])
        data["clk2"] = self.pulses([(self.clk2_rise(n), self.clk2_fall(n)) for n in range(len(self.plan))])
        precharge = [(self.clk1_rise(n) + PRECHARGE_DELAY, self.clk1_rise(n) + self.timing.clk1 + PRECHARGE_DELAY)
                     for n in range(len(self.plan) + 1)]
        for port in PORTS:
            data[f"pc{port}"] = VDD - self.pulses(precharge)
            for word in range(WORDS):
                windows = [(self.clk2_rise(n) + WORDLINE_RISE, self.clk2_fall(n) + WORDLINE_FALL)
                           for n, cycle in enumerate(self.plan)
                           if cycle.kind == "read" and (cycle.ada if port == "a" else cycle.adb) == word]
                data[f"rwl{port}{word}"] = self.pulses(windows)
            for bit in range(BITS):
                data.update(self.bus(port, bit))
        for name, change in self.overrides.items():
            data[name] = change(self.time, data[name])
        missing = [name for name in columns() if name not in data]
        assert not missing, missing
        return data

    def pulses(self, windows):
        """A column that ramps to VDD at each window's start and back to 0 at its end."""
        times, levels = [0.0], [0.0]
        for start, stop in windows:
            times += [start - RAMP / 2, start + RAMP / 2, stop - RAMP / 2, stop + RAMP / 2]
            levels += [0.0, VDD, VDD, 0.0]
        return np.interp(self.time, times, levels)

    def bus(self, port, bit):
        """The bus and both output device gates of one bit."""
        release = RELEASE
        bus = np.zeros_like(self.time)
        pull_up = np.full_like(self.time, VDD)
        pull_down = np.zeros_like(self.time)
        level = START_LEVEL * VDD
        for number, read in enumerate(self.reads):
            start, stop = self.timing.begin(number), self.timing.begin(number + 1)
            inside = (self.time >= start) & (self.time < stop)
            if read is None:
                # Follow the bias from the level held as the cycle starts
                rail = self.rails[number][port, bit] * VDD
                bus[inside] = rail + (level - rail) * np.exp(-(self.time[inside] - start) / TAU)
                level = rail + (level - rail) * np.exp(-(stop - start) / TAU)
                continue
            value = read[port] >> bit & 1
            target = value * VDD
            on, settle = self.clk2_rise(number) + TURN_ON, self.clk2_rise(number) + ACCESS
            off = self.clk2_fall(number) + release
            before = inside & (self.time < on)
            bus[before] = level
            ramp = inside & (self.time >= on)
            bus[ramp] = np.interp(self.time[ramp], [on, settle], [level, target])
            gate = (self.time >= on) & (self.time < off)
            if value:
                pull_up[gate] = 0.0
            else:
                pull_down[gate] = VDD
            level = target
        return {f"q{port}{bit}": bus, f"pg{port}{bit}": pull_up, f"ng{port}{bit}": pull_down}

    def hold(self, name, start, stop, volts):
        """Hold one column at volts from start to stop."""
        previous = self.overrides.get(name, lambda time, values: values)

        def change(time, values):
            values = previous(time, values).copy()
            values[(time >= start) & (time <= stop)] = volts
            return values
        self.overrides[name] = change


def write(path, data):
    """Write the columns as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    names = columns()
    rows = np.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
