"""Pattern post script cases

Builds the columns of a pattern or all-words run from the cycles of a pattern file, as
straight ramps between set levels, so that each test can move one edge or one level of
an otherwise clean run. Nothing here is simulated.
"""

from pathlib import Path

import numpy as np

from rapidports.measure.pattern import BITS, PORTS, START_LEVEL, TIMINGS, bias, columns, cycles, expected

ROOT = Path(__file__).resolve().parents[3]
PATTERN = ROOT / "tests" / "cases" / "pattern" / "corner_words.mem"
ALL_WORDS = ROOT / "tests" / "cases" / "pattern" / "all_words.mem"
VDD = 1.8
STEP, EDGE, RAMP = 0.01, 0.125, 0.1
ACCESS, RELEASE, TURN_ON = 1.5, 0.6, 0.3

# Time constant of a released bus: the bias and load of the decks with 5 fF of the bus's own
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

    def clk1_start(self, number):
        """clk1 at 10% of the supply, where the post script judges the release."""
        return self.clk1_rise(number) - 0.4 * RAMP

    def build(self):
        """The columns in volts and seconds, as wrdata would give them."""
        data = {"time": self.time * 1e-9, "supply": np.full_like(self.time, VDD)}
        data["clk1"] = self.pulses([(self.clk1_rise(n), self.clk1_rise(n) + self.timing.clk1) for n in range(len(self.plan))]
                                   + [(self.clk1_rise(len(self.plan)), self.stop + 1)])
        data["clk2"] = self.pulses([(self.clk2_rise(n), self.clk2_fall(n)) for n in range(len(self.plan))])
        for port in PORTS:
            for bit in range(BITS):
                data[f"q{port}{bit}"] = self.bus(port, bit)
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

    def bus(self, port, bit, release=RELEASE):
        """One bus, which follows its bias whenever no read drives it."""
        bus = np.zeros_like(self.time)
        level = START_LEVEL * VDD
        for number, read in enumerate(self.reads):
            start, stop = self.timing.begin(number), self.timing.begin(number + 1)
            inside = (self.time >= start) & ((self.time < stop) | (number == len(self.reads) - 1))
            rail = self.rails[number][port, bit] * VDD
            if read is None:
                bus[inside] = rail + (level - rail) * np.exp(-(self.time[inside] - start) / TAU)
                level = rail + (level - rail) * np.exp(-(stop - start) / TAU)
                continue

            # Drive the read value from TURN_ON to the release, then follow the bias
            target = (read[port] >> bit & 1) * VDD
            on, settle = self.clk2_rise(number) + TURN_ON, self.clk2_rise(number) + ACCESS
            off = self.clk2_fall(number) + release
            before = inside & (self.time < on)
            bus[before] = level
            driven = inside & (self.time >= on) & (self.time < off)
            bus[driven] = np.interp(self.time[driven], [on, settle], [level, target])
            after = inside & (self.time >= off)
            bus[after] = rail + (target - rail) * np.exp(-(self.time[after] - off) / TAU)
            level = rail + (target - rail) * np.exp(-(stop - off) / TAU)
        return bus

    def release(self, number, port, bit, release):
        """Release one bus of a read cycle release ns after clk2 falls."""
        late = self.bus(port, bit, release)
        inside = (self.time >= self.timing.begin(number)) & (self.time < self.clk2_rise(number + 1))
        previous = self.overrides.get(f"q{port}{bit}", lambda time, values: values)

        def change(time, values):
            values = previous(time, values).copy()
            values[inside] = late[inside]
            return values
        self.overrides[f"q{port}{bit}"] = change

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
