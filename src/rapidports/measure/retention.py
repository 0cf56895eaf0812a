"""Retention from the restored levels."""

import sys

from rapidports.measure import wrdata
from rapidports.measure.wrdata import MeasureError

STORED, SUPPLY, Q = "stored", "supply", "q"

# Decision threshold
# RESTORE_VDD must match vnom in benches/retention.sp. A restored Q counts as
# kept only when it is strictly on its own rail side, so a level exactly at the
# threshold is lost.
RESTORE_VDD = 1.8
THRESHOLD = RESTORE_VDD / 2
SUPPLY_TOLERANCE = 1e-3


def restored(table):
    """Q in volts after restore, as {stored value: level}."""
    stored = sorted(table[STORED])
    if stored != [0.0, 1.0]:
        listed = ", ".join(f"{value:g}" for value in table[STORED])
        raise MeasureError(f"the stored column holds {listed}, where one row each for 1 and 0 is expected")

    # Check the supply each row was read at
    levels = {}
    for value, supply, level in zip(table[STORED], table[SUPPLY], table[Q]):
        if abs(supply - RESTORE_VDD) > SUPPLY_TOLERANCE:
            raise MeasureError(f"stored {value:g} was read at a supply of {supply:.4f} V, not at {RESTORE_VDD} V")
        levels[int(value)] = level
    return levels


def lost(stored, level):
    return level <= THRESHOLD if stored == 1 else level >= THRESHOLD


def measure(folder):
    levels = restored(wrdata.read(folder / "restored.dat", (STORED, SUPPLY, Q)))

    # Count the values that restored to the wrong side
    flips = [stored for stored in (1, 0) if lost(stored, levels[stored])]
    figures = {"flips": len(flips), "restored_one_mv": 1000 * levels[1], "restored_zero_mv": 1000 * levels[0]}
    notes = [f"stored {stored} was lost, Q is {levels[stored]:.3f} V after restore and the threshold {THRESHOLD:.3f} V"
             for stored in flips]
    return figures, notes


if __name__ == "__main__":
    sys.exit(wrdata.run("retention", measure))
