# This script writes the droop_* test case folders beside it (run it with the project's Python).

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.98
STEPS = 20
SWEEP = np.linspace(0, 1, STEPS + 1)
INPUT = VDD * SWEEP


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


def write(path, names, columns):
    lines = ["".join(f" {name:<17}" for name in names).rstrip()]
    for row in zip(*columns):
        lines.append("".join(f" {value:.10e} " for value in row).rstrip())
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(HERE)}")


def case(name, rows, sense_a, sense_b, input_a=INPUT, input_b=INPUT, droop_names=("port", "bitline", "supply")):
    """Write one case folder, leaving out droop.dat or a sweep that is given as None."""
    folder = HERE / f"droop_{name}"
    folder.mkdir(exist_ok=True)
    if rows is not None:
        write(folder / "droop.dat", droop_names, list(zip(*rows)))
    for port, bitline, sense in (("a", input_a, sense_a), ("b", input_b, sense_b)):
        if sense is not None:
            write(folder / f"trip_{port}.dat", ("sweep", "bitline", "sense"), (SWEEP, bitline, sense))


# Write the figure cases
# The smooth sweeps trip at 0.891 V (A) and 1.089 V (B), both on a row of the sweep.
hand_a, hand_b = ramp(0.693, 1.089), ramp(0.891, 1.287)
smooth_a, smooth_b = smooth(0.891), smooth(1.089)
case("hand", [(0, 1.5, VDD), (1, 1.45, VDD)], hand_a, hand_b)
case("a_worse", [(0, 1.291, VDD), (1, 1.589, VDD)], smooth_a, smooth_b)
case("a_worse_rows_swapped", [(1, 1.589, VDD), (0, 1.291, VDD)], smooth_a, smooth_b)
case("b_worse", [(0, 1.391, VDD), (1, 1.489, VDD)], smooth_a, smooth_b)
case("b_worse_rows_swapped", [(1, 1.489, VDD), (0, 1.391, VDD)], smooth_a, smooth_b)
case("299_9", [(0, 1.1909, VDD), (1, 1.589, VDD)], smooth_a, smooth_b)
case("300_1", [(1, 1.3891, VDD), (0, 1.491, VDD)], smooth_a, smooth_b)
case("negative", [(0, 0.791, VDD), (1, 1.489, VDD)], smooth_a, smooth_b)

# Write the failing cases
good = [(0, 1.5, VDD), (1, 1.5, VDD)]
case("missing", None, smooth_a, smooth_b)
case("missing_trip_b", good, smooth_a, None)
case("garbled", good, smooth_a, smooth_b)
garbled = HERE / "droop_garbled" / "trip_b.dat"
lines = garbled.read_text().splitlines()
lines[8] = lines[8][:-1] + "#"
garbled.write_text("\n".join(lines) + "\n")
case("header", good, smooth_a, smooth_b, droop_names=("port", "rbl", "supply"))
case("repeated", [(0, 1.5, VDD), (0, 1.5, VDD)], smooth_a, smooth_b)
case("no_cross", good, smooth_a, np.full_like(INPUT, VDD))
ringing = hand_a.copy()
ringing[13:15] = 1.7
case("ringing", good, ringing, smooth_b)
case("falling", good, smooth_a[::-1], smooth_b, input_a=INPUT[::-1])
case("supply", [(0, 1.5, VDD), (1, 1.5, 1.8)], smooth_a, smooth_b)
