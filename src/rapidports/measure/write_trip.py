"""Write trip from bitline ramps."""

import sys

import numpy as np

from rapidports.measure import wrdata
from rapidports.measure.wrdata import MeasureError

WBL, WBLB, Q, QB = "v(wbl)", "v(wblb)", "v(xdut.q)", "v(xdut.qb)"

# A bitline counts as ramped once it is this far below the other one
LOWERED = 1e-3


def trip(swept, other, stored, complement, side):
    """The level in volts of the swept bitline at which the stored 1 is lost, and a note when it is 0.

    The ramp is the first stretch of rows where the swept bitline is below the other one. A cell
    that never flips, or that has lost its value before the ramp starts, gets 0.
    """
    ramped = np.flatnonzero(other - swept > LOWERED)
    if ramped.size == 0:
        raise MeasureError(f"the {side} side bitline is never ramped")
    breaks = np.flatnonzero(np.diff(ramped) > 1)
    ramp = ramped[: breaks[0] + 1] if breaks.size else ramped

    # Find the first row where the stored node has fallen below its complement
    held = stored[ramp] - complement[ramp]
    if held[0] <= 0:
        return 0.0, f"the {side} side had lost its stored 1 before the ramp"
    lost = np.flatnonzero(held <= 0)
    if lost.size == 0:
        return 0.0, f"the {side} side never flipped"

    # Interpolate the bitline at the crossing
    after = lost[0]
    fraction = held[after - 1] / (held[after - 1] - held[after])
    start, end = swept[ramp[after - 1]], swept[ramp[after]]
    return start + fraction * (end - start), None


def measure(folder):
    table = wrdata.read(folder / "write_trip.dat", (WBL, WBLB, Q, QB))
    trip_q, note_q = trip(table[WBL], table[WBLB], table[Q], table[QB], "Q")
    trip_qb, note_qb = trip(table[WBLB], table[WBL], table[QB], table[Q], "QB")
    figures = {"write_trip_mv": 1000 * min(trip_q, trip_qb), "trip_q_mv": 1000 * trip_q, "trip_qb_mv": 1000 * trip_qb}
    return figures, [note for note in (note_q, note_qb) if note]


if __name__ == "__main__":
    sys.exit(wrdata.run("write_trip", measure))
