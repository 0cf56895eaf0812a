"""Clock gap after a write: does the written word survive the next clk1?"""

import sys

import numpy as np

from rapidports.measure import wrdata
from rapidports.measure.decode import crossings
from rapidports.measure.wrdata import MeasureError

WORDS, BITS = 8, 8
WORD, WRITTEN = 0, 0x55
TIME, SUPPLY = "time", "supply"
HALF, HIGH, LOW = 0.5, 0.9, 0.1


def edge(time, values, supply, name, rising):
    found = crossings(time, values, HALF * supply, rising)
    if len(found) != 1:
        raise MeasureError(f"{name} {'rises' if rising else 'falls'} {len(found)} times, where the bench holds one")
    return float(found[0])


def judge(data):
    """The figures and notes of a run, from its columns in volts and seconds."""
    time = data[TIME] * 1e9
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time column runs backwards")
    supply = float(np.median(data[SUPPLY]))
    if not supply > 0:
        raise MeasureError(f"the supply is {supply:.3f} V")
    fall = edge(time, data["clk2"], supply, "clk2", False)
    rise = edge(time, data["clk1"], supply, "clk1", True)

    # Judge the word and the latch at the end of the run
    write_errors = latch_errors = 0
    notes = []
    for bit in range(BITS):
        value = WRITTEN >> bit & 1
        stored, latched = float(data[f"q{bit}"][-1]), float(data[f"d{bit}"][-1])
        if (value and stored < HIGH * supply) or (not value and stored > LOW * supply):
            write_errors += 1
            notes.append(f"bit {bit} of word {WORD} ends at {stored:.3f} V where {value} was written")
        if (not value and latched < HIGH * supply) or (value and latched > LOW * supply):
            latch_errors += 1
            notes.append(f"the input latch of bit {bit} ends at {latched:.3f} V, not at the opposite word")
    wordline = float(np.interp(rise, time, data["wwl"])) / supply * 100
    figures = {"write_errors": write_errors, "latch_errors": latch_errors, "gap_ns": rise - fall,
               "wwl_at_clk1_pct": wordline}
    return figures, notes


def measure(folder):
    names = [TIME, SUPPLY, "clk1", "clk2", "wwl", *(f"{kind}{bit}" for bit in range(BITS) for kind in "qd")]
    return judge(wrdata.read(folder / "clock_gap.dat", names))


def main(arguments):
    if arguments:
        print("usage: python -m rapidports.measure.clock_gap", file=sys.stderr)
        return 2
    return wrdata.run("clock_gap", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
