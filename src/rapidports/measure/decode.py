"""Wordline decode through every address."""

import math
import sys
from functools import partial
from pathlib import Path
from typing import NamedTuple

import numpy as np

from rapidports.measure import wrdata
from rapidports.measure.wrdata import MeasureError

COLUMNS = ("cycle", "rw", "rfen", "ada", "adb", "apply_ns")
WORDS = 8
PERIOD_NS = 10.0
TOLERANCE_NS = 1e-3
TIME, SUPPLY, CLOCK = "time", "supply", "clk2"
WORDLINES = tuple(f"{kind}{word}" for kind in ("wwl", "rwla", "rwlb") for word in range(WORDS))

# Levels as fractions of the supply
RISEN, HALF, FALLEN = 0.9, 0.5, 0.1
STRAY = 0.5
NOTED_ERRORS = 5


class Cycle(NamedTuple):
    number: int
    rw: int
    rfen: int
    ada: int
    adb: int
    apply_ns: float


def label(name):
    """RWLA[3] for rwla3."""
    return f"{name[:-1].upper()}[{name[-1]}]"


def parse(fields, where):
    values = dict(zip(COLUMNS, fields))

    # Convert the whole numbers and the change time
    numbers = {}
    for name in COLUMNS[:-1]:
        try:
            numbers[name] = int(values[name])
        except ValueError:
            raise MeasureError(f"{where}: {name} is '{values[name]}', which is not a whole number") from None
    try:
        apply_ns = float(values["apply_ns"])
    except ValueError:
        apply_ns = math.nan
    if not math.isfinite(apply_ns):
        raise MeasureError(f"{where}: apply_ns is '{values['apply_ns']}', which is not a number")

    # Check the ranges
    if numbers["cycle"] < 0:
        raise MeasureError(f"{where}: cycle is {numbers['cycle']}, where cycles count from 0")
    for name in ("rw", "rfen"):
        if numbers[name] not in (0, 1):
            raise MeasureError(f"{where}: {name} is {numbers[name]}, where 0 or 1 is expected")
    for name in ("ada", "adb"):
        if not 0 <= numbers[name] < WORDS:
            raise MeasureError(f"{where}: {name} is {numbers[name]}, where an address runs from 0 to {WORDS - 1}")
    return Cycle(numbers["cycle"], numbers["rw"], numbers["rfen"], numbers["ada"], numbers["adb"], apply_ns)


def cycles(path):
    """The rows of a cycle table as a list of Cycle, in cycle order from 0."""
    table = [parse(fields, where) for where, fields in wrdata.table(path, COLUMNS, "cycle")]

    # Check that the cycles run from 0 without a gap
    numbers = [cycle.number for cycle in table]
    for before, after in zip(numbers, numbers[1:]):
        if after == before:
            raise MeasureError(f"{path}: cycle {after} is listed twice")
        if after < before:
            raise MeasureError(f"{path}: cycle {after} follows cycle {before}, where the cycles run in order")
    for expected, number in enumerate(numbers):
        if number != expected:
            raise MeasureError(f"{path}: cycle {expected} is missing")
    return table


def addressed(cycle):
    """The wordlines that rise in a cycle."""
    if not cycle.rfen:
        return ()
    if cycle.rw:
        return (f"wwl{cycle.ada}",)
    return (f"rwla{cycle.ada}", f"rwlb{cycle.adb}")


def crossings(time, values, level, rising):
    """The times at which values cross level in one direction, interpolated between samples."""
    before, after = values[:-1], values[1:]
    if rising:
        found = np.flatnonzero((before < level) & (after >= level))
    else:
        found = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def clock_edges(number, time, clock, supply):
    """The times of clk2's rising and falling edge in a cycle."""
    rising = crossings(time, clock, HALF * supply, True)
    falling = crossings(time, clock, HALF * supply, False)
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"cycle {number}: clk2 crosses half the supply rising {len(rising)} and falling "
                           f"{len(falling)} times, where each cycle holds one of each")
    if falling[0] < rising[0]:
        raise MeasureError(f"cycle {number}: clk2 falls before it rises")
    return rising[0], falling[0]


def judge(data, table):
    """The figures and notes of a run, from its columns in volts and seconds."""
    # Allow repeated times
    # wrdata prints eight digits, so the tiny steps ngspice takes at a breakpoint can
    # print as two rows at one time.
    time = data[TIME] * 1e9
    if np.any(np.diff(time) < 0):
        raise MeasureError("decode.dat: the time column runs backwards")
    end = PERIOD_NS * len(table)
    if time[0] > TOLERANCE_NS:
        raise MeasureError(f"decode.dat starts at {time[0]:.3f} ns, after cycle 0 begins at 0 ns")
    if time[-1] < end - TOLERANCE_NS:
        raise MeasureError(f"decode.dat ends at {time[-1]:.3f} ns, before cycle {len(table) - 1} ends at {end:.3f} ns")

    errors, rises, falls = [], [], []
    stray = (-math.inf, None, None)
    for cycle in table:
        number = cycle.number
        start = PERIOD_NS * number
        inside = (time >= start) & (time < start + PERIOD_NS)
        window = time[inside]
        supply = data[SUPPLY][inside].mean()
        if not supply > 0:
            raise MeasureError(f"cycle {number}: the supply averages {supply:.3f} V")
        up, down = clock_edges(number, window, data[CLOCK][inside], supply)
        selected = addressed(cycle)

        # Time the addressed wordlines
        for name in selected:
            wordline = data[name][inside]
            peak = wordline.max()
            risen = crossings(window, wordline, HALF * supply, True)
            risen = risen[risen >= up]
            if peak < RISEN * supply:
                errors.append(f"cycle {number}: {label(name)} does not rise, "
                              f"it peaks at {100 * peak / supply:.1f}% of the supply")
                continue
            if not risen.size:
                errors.append(f"cycle {number}: {label(name)} does not rise after clk2 rises")
                continue
            rises.append((risen[0] - up, name, number))

            fallen = crossings(window, wordline, FALLEN * supply, False)
            fallen = fallen[fallen >= down]
            if fallen.size:
                falls.append((fallen[0] - down, name, number))
            elif np.interp(down, window, wordline) < FALLEN * supply:
                errors.append(f"cycle {number}: {label(name)} falls before clk2 falls")
            else:
                errors.append(f"cycle {number}: {label(name)} does not fall before the cycle ends")

        # Check that every other wordline stays low
        for name in WORDLINES:
            if name in selected:
                continue
            peak = 100 * data[name][inside].max() / supply
            if peak > stray[0]:
                stray = (peak, name, number)
            if peak > 100 * STRAY:
                errors.append(f"cycle {number}: {label(name)} rises to {peak:.1f}% of the supply without being addressed")

    # Pick the wordlines that set the figures
    if not rises:
        raise MeasureError("no addressed wordline rises after clk2 rises, so the rise delay can't be measured")
    if not falls:
        raise MeasureError("no addressed wordline falls after clk2 falls, so the fall delay can't be measured")
    rise = max(rises, key=lambda item: item[0])
    fall = max(falls, key=lambda item: item[0])
    notes = [
        f"{label(stray[1])} in cycle {stray[2]} sets unselected_wl_peak_pct, it peaks at {stray[0]:.1f}% of the supply",
        f"{label(rise[1])} in cycle {rise[2]} sets rise_delay_ns, it crosses half the supply "
        f"{rise[0]:.3f} ns after clk2 rises",
        f"{label(fall[1])} in cycle {fall[2]} sets fall_delay_ns, it falls below 10% of the supply "
        f"{fall[0]:.3f} ns after clk2 falls",
    ]
    notes += errors[:NOTED_ERRORS]
    if len(errors) > NOTED_ERRORS:
        notes.append(f"and {len(errors) - NOTED_ERRORS} more errors")

    figures = {
        "decode_errors": len(errors),
        "decode_checked": len(table),
        "unselected_wl_peak_pct": stray[0],
        "rise_delay_ns": rise[0],
        "fall_delay_ns": fall[0],
    }
    return figures, notes


def measure(folder, table):
    plan = cycles(table)
    if not any(addressed(cycle) for cycle in plan):
        raise MeasureError(f"{table}: no cycle enables a wordline, so no delay can be measured")
    data = wrdata.read(folder / "decode.dat", (TIME, SUPPLY, CLOCK, *WORDLINES))
    return judge(data, plan)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python -m rapidports.measure.decode TABLE", file=sys.stderr)
        return 2
    return wrdata.run("decode", partial(measure, table=Path(arguments[0])))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
