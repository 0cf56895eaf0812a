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
TIME, SUPPLY, CLOCK = "time", "supply", "clk2"

# Levels as fractions of the supply
VALID_HIGH, VALID_LOW, HALF = 0.9, 0.1, 0.5
OFF_HIGH, OFF_LOW = 0.9, 0.1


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
        return f"Q{self.port.upper()}[{self.bit}] of word {self.word} in evaluation {self.evaluation}"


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

    accesses, releases, rises, falls, notes = [], [], [], [], []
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
        if read.value:
            valid = settled(time, output, up, down, lambda v: v >= VALID_HIGH * supply)
            level, rising_edge = VALID_HIGH * supply, True
        else:
            valid = settled(time, output, up, down, lambda v: v <= VALID_LOW * supply)
            level, rising_edge = VALID_LOW * supply, False
        if valid is None:
            notes.append(f"{read.name} is not valid when clk2 falls, so it counts the whole evaluation")
            accesses.append((end - up, read))
        elif valid <= up:
            accesses.append((0.0, read))
        else:
            accesses.append((entry(time, output, level, rising_edge, valid) - up, read))

        # Time the release from clk2 falling to both output devices off until the window ends
        pull_up, pull_down = data[f"pg{read.port}{read.bit}"], data[f"ng{read.port}{read.bit}"]
        off_up = settled(time, pull_up, down, end, lambda v: v >= OFF_HIGH * supply)
        off_down = settled(time, pull_down, down, end, lambda v: v <= OFF_LOW * supply)
        if off_up is None or off_down is None:
            notes.append(f"{read.name} still drives its bus when the window ends, so it counts the whole window")
            releases.append((end - down, read))
            continue
        times = [down]
        if off_up > down:
            times.append(entry(time, pull_up, OFF_HIGH * supply, True, off_up))
        if off_down > down:
            times.append(entry(time, pull_down, OFF_LOW * supply, False, off_down))
        releases.append((max(times) - down, read))

    # Pick the worst read and release
    access = max(accesses, key=lambda item: item[0])
    release = max(releases, key=lambda item: item[0])
    ones = [delay for delay, read in accesses if read.value]
    zeros = [delay for delay, read in accesses if not read.value]
    rise = max(rises, key=lambda item: item[0])
    fall = max(falls, key=lambda item: item[0])
    notes = [f"{access[1].name} sets read_access_ns at {access[0]:.3f} ns",
             f"{release[1].name} sets bus_release_ns at {release[0]:.3f} ns",
             f"the wordline of {fall[1].name} sets wordline_fall_ns at {fall[0]:.3f} ns", *notes]
    figures = {
        "read_access_ns": access[0],
        "read_1_ns": max(ones) if ones else float("nan"),
        "read_0_ns": max(zeros) if zeros else float("nan"),
        "bus_release_ns": release[0],
        "wordline_rise_ns": rise[0],
        "wordline_fall_ns": fall[0],
        "reads_timed": len(accesses),
    }
    return {name: value for name, value in figures.items() if value == value}, notes


def measure(folder, table):
    plan = reads(table)
    names = {TIME, SUPPLY, CLOCK}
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
