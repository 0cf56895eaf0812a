"""Read access and bus release."""

import sys
from functools import partial
from pathlib import Path
from typing import NamedTuple

import numpy as np

from rapidports.measure import wrdata
from rapidports.measure.decode import crossings
from rapidports.measure.wrdata import MeasureError

COLUMNS = ("evaluation", "port", "bit", "word", "value")
PORTS = ("a", "b")
WORDS, BITS = 8, 8
TIME, SUPPLY, CLOCK = "time", "supply", "clk2"

# Levels as fractions of the supply
VALID_HIGH, VALID_LOW, HALF = 0.9, 0.1, 0.5
OFF_HIGH, OFF_LOW = 0.9, 0.1
WORDLINE_HIGH, PRECHARGE_ON = 0.1, 0.9

# Step of the grid on which the overlap of wordlines and precharge is summed (ns)
GRID_NS = 0.001


class Read(NamedTuple):
    evaluation: int
    port: str
    bit: int
    word: int
    value: int

    @property
    def output(self):
        return f"q{self.port}{self.bit}"

    @property
    def wordline(self):
        return f"rwl{self.port}{self.word}"

    @property
    def name(self):
        return f"{bus(self.port, self.bit)} of word {self.word} in evaluation {self.evaluation}"


def bus(port, bit):
    return f"Q{port.upper()}[{bit}]"


def reads(path):
    """The rows of a read table as a list of Read."""
    table = []
    for where, fields in wrdata.table(path, COLUMNS, "read"):
        values = dict(zip(COLUMNS, fields))
        if values["port"] not in PORTS:
            raise MeasureError(f"{where}: port is '{values['port']}', where a or b is expected")
        numbers = {}
        for name in ("evaluation", "bit", "word", "value"):
            try:
                numbers[name] = int(values[name])
            except ValueError:
                raise MeasureError(f"{where}: {name} is '{values[name]}', which is not a whole number") from None
            if numbers[name] < 0:
                raise MeasureError(f"{where}: {name} is {numbers[name]}, which is negative")
        if numbers["value"] not in (0, 1):
            raise MeasureError(f"{where}: value is {numbers['value']}, where 0 or 1 is expected")
        table.append(Read(numbers["evaluation"], values["port"], numbers["bit"], numbers["word"], numbers["value"]))

    # Check that no output is read twice in one evaluation
    seen = set()
    for read in table:
        key = (read.evaluation, read.output)
        if key in seen:
            raise MeasureError(f"{path}: {read.name} is listed twice")
        seen.add(key)
    return table


def settled(time, values, start, stop, inside):
    """The time after which inside(values) holds through stop, or None when it does not hold at stop.

    The search runs over the samples from start to stop. A value that already holds at
    start and never leaves counts from start.
    """
    window = (time >= start) & (time <= stop)
    times, held = time[window], inside(values[window])
    if not times.size or not held[-1]:
        return None
    outside = np.flatnonzero(~held)
    if not outside.size:
        return start
    last = outside[-1]
    return float(times[last + 1])


def entry(time, values, level, rising, after):
    """The interpolated crossing of level that follows the sample after, or the sample time when none does."""
    found = crossings(time, values, level, rising)
    found = found[found <= after + 1e-12]
    return float(found[-1]) if found.size else after


def arrival(time, values, level, rising, start, stop):
    """The time (ns) from start to the last crossing of level, past which values stay through stop, or None."""
    if rising:
        past = settled(time, values, start, stop, lambda v: v >= level)
    else:
        past = settled(time, values, start, stop, lambda v: v <= level)
    if past is None:
        return None
    if past <= start:
        return 0.0
    return entry(time, values, level, rising, past) - start


def transition(time, values, supply, rising, start, valid):
    """The time (ns) from the output leaving its old level to valid, where it passed the new one.

    It leaves at the last crossing between start and valid of 10% of the supply for a rise and
    90% for a fall, or at start when it crosses neither there.
    """
    leaving = (VALID_LOW if rising else VALID_HIGH) * supply
    found = crossings(time, values, leaving, rising)
    found = found[(found >= start) & (found <= valid + 1e-12)]
    return valid - (float(found[-1]) if found.size else start)


def release(time, pull_up, pull_down, supply, start, stop):
    """The time (ns) from start until both output devices stay off through stop, or None while one is on at stop."""
    off_up = settled(time, pull_up, start, stop, lambda v: v >= OFF_HIGH * supply)
    off_down = settled(time, pull_down, start, stop, lambda v: v <= OFF_LOW * supply)
    if off_up is None or off_down is None:
        return None
    times = [start]
    if off_up > start:
        times.append(entry(time, pull_up, OFF_HIGH * supply, True, off_up))
    if off_down > start:
        times.append(entry(time, pull_down, OFF_LOW * supply, False, off_down))
    return max(times) - start


def overlap(time, wordlines, precharge, supply):
    """The time (ns) on a 1 ps grid in which the precharge is on and any of the wordlines is above 10% of the supply."""
    grid = np.arange(time[0], time[-1], GRID_NS)
    on = np.interp(grid, time, precharge) < PRECHARGE_ON * supply
    high = np.zeros_like(on)
    for wordline in wordlines:
        high |= np.interp(grid, time, wordline) > WORDLINE_HIGH * supply
    return float(np.count_nonzero(on & high)) * GRID_NS


def clock_edges(time, clock, supply, count):
    rising = crossings(time, clock, HALF * supply, True)
    falling = crossings(time, clock, HALF * supply, False)
    if len(rising) != count or len(falling) != count:
        raise MeasureError(f"clk2 rises {len(rising)} and falls {len(falling)} times, "
                           f"where the read table holds {count} evaluations")
    if np.any(falling < rising) or np.any(rising[1:] < falling[:-1]):
        raise MeasureError("clk2 falls before it rises in an evaluation")
    return rising, falling


def judge(data, table):
    """The figures and notes of a run, from its columns in volts and seconds."""
    time = data[TIME] * 1e9
    if np.any(np.diff(time) < 0):
        raise MeasureError("access.dat: the time column runs backwards")
    supply = float(np.median(data[SUPPLY]))
    if not supply > 0:
        raise MeasureError(f"access.dat: the supply is {supply:.3f} V")
    count = max(read.evaluation for read in table) + 1
    rising, falling = clock_edges(time, data[CLOCK], supply, count)
    ends = [*rising[1:], time[-1]]

    accesses, halves, slews, releases, rises, falls, notes = [], [], [], [], [], [], []
    for read in table:
        up, down, end = rising[read.evaluation], falling[read.evaluation], ends[read.evaluation]
        output = data[read.output]

        # Time the read wordline from each clk2 edge
        wordline = data[read.wordline]
        risen = crossings(time, wordline, HALF * supply, True)
        risen = risen[(risen >= up) & (risen <= down)]
        rises.append((risen[0] - up if risen.size else down - up, read))
        fallen = settled(time, wordline, down, end, lambda v: v <= VALID_LOW * supply)
        if fallen is None:
            notes.append(f"the read wordline of {read.name} is still high when the window ends")
            falls.append((end - down, read))
        else:
            falls.append((0.0 if fallen <= down else entry(time, wordline, VALID_LOW * supply, False, fallen) - down, read))

        # Time the read from clk2 rising to the output that stays valid until clk2 falls
        valid = arrival(time, output, (VALID_HIGH if read.value else VALID_LOW) * supply, bool(read.value), up, down)
        if valid is None:
            notes.append(f"{read.name} is not valid when clk2 falls, so it counts the whole evaluation")
            accesses.append((end - up, read))
        else:
            accesses.append((valid, read))

        # Time the same read through half the supply, as a Liberty states its delay
        # A read that is not valid when clk2 falls counts the whole evaluation here as well. An output
        # that stalls between 50% and 90% would otherwise give a plausible delay for a failed read.
        if valid is None:
            halves.append((end - up, read))
        else:
            halves.append((arrival(time, output, HALF * supply, bool(read.value), up, down), read))

        # Time the output's transition from 10% to 90% of the supply, as a Liberty states it.
        # A read that is not valid when clk2 falls counts the whole evaluation here as well.
        if valid is None:
            slews.append((end - up, read))
        else:
            slews.append((transition(time, output, supply, bool(read.value), up, up + valid), read))

        # Time the release from clk2 falling to both output devices off until the window ends
        delay = release(time, data[f"pg{read.port}{read.bit}"], data[f"ng{read.port}{read.bit}"], supply, down, end)
        if delay is None:
            notes.append(f"{read.name} still drives its bus when the window ends, so it counts the whole window")
            delay = end - down
        releases.append((delay, read))

    # Time the release of every bus in every evaluation
    table_buses = {(read.evaluation, read.port, read.bit) for read in table}
    buses = []
    for evaluation in range(count):
        down, end = falling[evaluation], ends[evaluation]
        for port in PORTS:
            for bit in range(BITS):
                name = f"{bus(port, bit)} in evaluation {evaluation}"
                delay = release(time, data[f"pg{port}{bit}"], data[f"ng{port}{bit}"], supply, down, end)
                if delay is None:
                    # A bus that the table reads has its note from the read already.
                    if (evaluation, port, bit) not in table_buses:
                        notes.append(f"{name} still drives its bus when the window ends, so it counts the whole window")
                    delay = end - down
                buses.append((delay, name))

    # Sum the overlap of each port's read wordlines with its precharge
    overlaps = sum(overlap(time, [data[f"rwl{port}{word}"] for word in range(WORDS)], data[f"pc{port}"], supply)
                   for port in PORTS)

    # Pick the worst read and releases
    access = max(accesses, key=lambda item: item[0])
    slowest = max(releases, key=lambda item: item[0])
    latest = max(buses, key=lambda item: item[0])
    ones = [delay for delay, read in accesses if read.value]
    zeros = [delay for delay, read in accesses if not read.value]
    rise = max(rises, key=lambda item: item[0])
    fall = max(falls, key=lambda item: item[0])
    rise50 = max((item for item in halves if item[1].value), key=lambda item: item[0], default=None)
    fall50 = max((item for item in halves if not item[1].value), key=lambda item: item[0], default=None)
    rise_slew = max((item for item in slews if item[1].value), key=lambda item: item[0], default=None)
    fall_slew = max((item for item in slews if not item[1].value), key=lambda item: item[0], default=None)
    halfway = [f"{item[1].name} sets {name} at {item[0]:.3f} ns"
               for name, item in (("read_rise50_ns", rise50), ("read_fall50_ns", fall50),
                                  ("read_rise_transition_ns", rise_slew), ("read_fall_transition_ns", fall_slew)) if item]
    notes = [f"{access[1].name} sets read_access_ns at {access[0]:.3f} ns", *halfway,
             f"{slowest[1].name} sets bus_release_ns at {slowest[0]:.3f} ns",
             f"{latest[1]} sets all_buses_release_ns at {latest[0]:.3f} ns",
             f"the wordline of {fall[1].name} sets wordline_fall_ns at {fall[0]:.3f} ns", *notes]
    figures = {
        "read_access_ns": access[0],
        "read_1_ns": max(ones) if ones else float("nan"),
        "read_0_ns": max(zeros) if zeros else float("nan"),
        "read_rise50_ns": rise50[0] if rise50 else float("nan"),
        "read_fall50_ns": fall50[0] if fall50 else float("nan"),
        "read_rise_transition_ns": rise_slew[0] if rise_slew else float("nan"),
        "read_fall_transition_ns": fall_slew[0] if fall_slew else float("nan"),
        "bus_release_ns": slowest[0],
        "all_buses_release_ns": latest[0],
        "wordline_rise_ns": rise[0],
        "wordline_fall_ns": fall[0],
        "precharge_overlap_ns": overlaps,
        "reads_timed": len(accesses),
    }
    return {name: value for name, value in figures.items() if value == value}, notes


def measure(folder, table):
    plan = reads(table)
    names = {TIME, SUPPLY, CLOCK}
    for port in PORTS:
        names |= {f"pc{port}", *(f"rwl{port}{word}" for word in range(WORDS))}
        names |= {f"{gate}{port}{bit}" for gate in ("pg", "ng") for bit in range(BITS)}
    for read in plan:
        names |= {read.output, read.wordline, f"pg{read.port}{read.bit}", f"ng{read.port}{read.bit}"}
    data = wrdata.read(folder / "access.dat", sorted(names))
    return judge(data, plan)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python -m rapidports.measure.access TABLE", file=sys.stderr)
        return 2
    return wrdata.run("access", partial(measure, table=Path(arguments[0])))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
