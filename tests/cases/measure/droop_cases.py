# This script writes the droop_* test case folders beside it (run it with the project's Python).

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.98
STEPS = 20
SWEEP = np.linspace(0, 1, STEPS + 1)
INPUT = VDD * SWEEP
WAVE_NAMES = ("time", "bitline_a", "bitline_b", "supply")
SWAPPED = ("time", "bitline_b", "bitline_a", "supply")
STEP_NS, END_NS = 0.5, 50.0


def ramp(low, high):
    """An inverter whose output falls linearly from VDD at input low to 0 at input high."""
    return VDD * np.clip((high - INPUT) / (high - low), 0, 1)


def smooth(trip, width=0.5):
    """An inverter output VDD * (1 - smoothstep) across width volts, placed to equal its input at trip."""
    # Solve smoothstep(u) = 1 - trip / VDD by bisection for the position of trip in the step
    low, high = 0.0, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        if 3 * middle**2 - 2 * middle**3 < 1 - trip / VDD:
            low = middle
        else:
            high = middle
    start = trip - middle * width
    u = np.clip((INPUT - start) / width, 0, 1)
    return VDD * (1 - (3 * u**2 - 2 * u**3))


def bitline_a(lowest, at=4.3, restored=10.0, dips=()):
    """Corners in ns and volts of bitline A, which floats in the first evaluate and is read down in the second.

    It falls from VDD to lowest at the time given, and the keeper brings it back to VDD
    by restored. dips adds the corners of short dips outside its evaluate.
    """
    floating = [(4.1, VDD), (at, lowest), (restored, VDD)]
    reading = [(29.1, VDD), (31.0, 0.0), (END_NS, 0.0)]
    return sorted([(0.0, VDD)] + floating + reading + list(dips))


def bitline_b(lowest, at=29.3, restored=35.0, dips=()):
    """Corners of bitline B, which is read down in the first evaluate, precharged, and floats in the second."""
    reading = [(4.1, VDD), (6.0, 0.0), (25.0, 0.0), (26.0, VDD)]
    floating = [(29.1, VDD), (at, lowest), (restored, VDD), (END_NS, VDD)]
    return sorted([(0.0, VDD)] + reading + floating + list(dips))


def trace(corners, time):
    """A piecewise-linear waveform through corners, sampled at time."""
    moments, levels = zip(*corners)
    return np.interp(time, moments, levels)


def write(path, names, columns):
    lines = ["".join(f" {name:<17}" for name in names).rstrip()]
    for row in zip(*columns):
        lines.append("".join(f" {value:.10e} " for value in row).rstrip())
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(HERE)}")


def waves(a, b, supply=((0.0, VDD), (END_NS, VDD)), first=0.0, last=END_NS):
    """The columns of droop.dat from corners of both bitlines and the supply, on a grid that holds every corner."""
    grid = np.arange(first, last + STEP_NS / 2, STEP_NS)
    corners = [moment for points in (a, b, supply) for moment, _ in points if first <= moment <= last]
    time = np.unique(np.round(np.concatenate((grid, corners)), 6))
    return dict(zip(WAVE_NAMES, (time * 1e-9, trace(a, time), trace(b, time), trace(supply, time))))


def case(name, columns, sense_a, sense_b, input_a=INPUT, input_b=INPUT):
    """Write one case folder, leaving out droop.dat or a sweep that is given as None.

    droop.dat holds the columns in the order and under the names of their keys.
    """
    folder = HERE / f"droop_{name}"
    folder.mkdir(exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    if columns is not None:
        write(folder / "droop.dat", list(columns), list(columns.values()))
    for port, bitline, sense in (("a", input_a, sense_a), ("b", input_b, sense_b)):
        if sense is not None:
            write(folder / f"trip_{port}.dat", ("sweep", "bitline", "sense"), (SWEEP, bitline, sense))
    return folder


def lows(lowest_a, lowest_b):
    """Waves whose bitlines fall to lowest_a 0.2 ns into port A's evaluate and to lowest_b into port B's."""
    return waves(bitline_a(lowest_a), bitline_b(lowest_b))


def reorder(columns, *names):
    return {name: columns[name] for name in names}


def rename(columns, old, new):
    return {new if name == old else name: column for name, column in columns.items()}


def garble(path, line):
    lines = path.read_text().splitlines()
    lines[line - 1] = lines[line - 1][:-1] + "#"
    path.write_text("\n".join(lines) + "\n")
    print(f"garbled {path.relative_to(HERE)}, line {line}")


# Write the figure cases
# The smooth sweeps trip at 0.891 V (A) and 1.089 V (B), both on a row of the sweep.
hand_a, hand_b = ramp(0.693, 1.089), ramp(0.891, 1.287)
smooth_a, smooth_b = smooth(0.891), smooth(1.089)
case("hand", lows(1.5, 1.45), hand_a, hand_b)
case("a_worse", lows(1.291, 1.589), smooth_a, smooth_b)
case("a_worse_columns_swapped", reorder(lows(1.291, 1.589), *SWAPPED), smooth_a, smooth_b)
case("b_worse", lows(1.391, 1.489), smooth_a, smooth_b)
case("b_worse_columns_swapped", reorder(lows(1.391, 1.489), *SWAPPED), smooth_a, smooth_b)
case("299_9", lows(1.1909, 1.589), smooth_a, smooth_b)
case("300_1", lows(1.491, 1.3891), smooth_a, smooth_b)
case("negative", lows(0.791, 1.489), smooth_a, smooth_b)

# Write the keeper case
# Bitline A is lowest in the middle of its evaluate, 250 mV above its trip point, and
# back at the supply when the evaluate ends.
case("keeper", waves(bitline_a(1.141, at=12.0, restored=20.0), bitline_b(1.589)), smooth_a, smooth_b)

# Write the outside case
# Each bitline dips to 0.5 V between its precharge and its evaluate, and again between
# the end of its evaluate and the next precharge or the end of the run, on top of
# falling to 0 in the other port's evaluate.
outside_a = bitline_a(1.291, dips=[(3.3, VDD), (3.5, 0.5), (3.9, VDD), (24.2, VDD), (24.5, 0.5), (24.9, VDD)])
outside_b = bitline_b(1.589, dips=[(28.2, VDD), (28.5, 0.5), (28.9, VDD), (49.2, VDD), (49.5, 0.5), (49.9, VDD)])
case("outside", waves(outside_a, outside_b), smooth_a, smooth_b)

# Write the failing cases
good = lows(1.5, 1.5)
case("missing", None, smooth_a, smooth_b)
case("missing_trip_b", good, smooth_a, None)
garble(case("garbled", good, smooth_a, smooth_b) / "trip_b.dat", 9)
garble(case("garbled_waves", good, smooth_a, smooth_b) / "droop.dat", 9)
case("header", rename(good, "bitline_a", "rbla"), smooth_a, smooth_b)
repeated = {name: np.concatenate((column, column)) for name, column in good.items()}
case("repeated", repeated, smooth_a, smooth_b)
case("no_cross", good, smooth_a, np.full_like(INPUT, VDD))
ringing = hand_a.copy()
ringing[13:15] = 1.7
case("ringing", good, ringing, smooth_b)
case("falling", good, smooth_a[::-1], smooth_b, input_a=INPUT[::-1])
low_supply = ((0.0, VDD), (26.0, VDD), (27.0, 1.8), (END_NS, 1.8))
case("supply", waves(bitline_a(1.5), bitline_b(1.5), supply=low_supply), smooth_a, smooth_b)
case("short", waves(bitline_a(1.5), bitline_b(1.5), last=40.0), smooth_a, smooth_b)
case("late", waves(bitline_a(1.5), bitline_b(1.5), first=10.0), smooth_a, smooth_b)
