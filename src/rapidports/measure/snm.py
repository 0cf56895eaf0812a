"""Hold SNM from butterfly curves."""

import math
import sys

import numpy as np

from rapidports.measure import wrdata
from rapidports.measure.wrdata import MeasureError

Q, QB = "v(xdut.q)", "v(xdut.qb)"
ROOT2 = math.sqrt(2)


def rotated(q, qb, name):
    """The curve in axes turned by 45 degrees, sorted by u, with u across the diagonal and v along it."""
    u = (q - qb) / ROOT2
    v = (q + qb) / ROOT2
    steps = np.diff(u)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(f"{name}: Q - QB is not monotonic along the sweep, so it is no inverter transfer curve")
    order = np.argsort(u)
    return u[order], v[order]


def lobes(forced_q, forced_qb):
    """Sides in volts of the largest squares in the Q = 0 and the Q = 1 lobe.

    forced_q is (q, qb) from the sweep that drives Q, forced_qb the same from the sweep that
    drives QB. Both curves fall monotonically, so the largest square in a lobe has opposite
    corners on the two curves along the diagonal, and its side is their distance along v
    divided by the square root of 2.
    """
    u_q, v_q = rotated(*forced_q, "force_q")
    u_qb, v_qb = rotated(*forced_qb, "force_qb")

    # Compare both curves at the corners of either
    low, high = max(u_q[0], u_qb[0]), min(u_q[-1], u_qb[-1])
    if low >= high:
        raise MeasureError("the two curves do not overlap")
    grid = np.union1d(u_q, u_qb)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u_q, v_q) - np.interp(grid, u_qb, v_qb)

    # Split the gap by sign
    # The Q-driven curve lies above the QB-driven one in the upper left lobe, the Q = 0 state.
    return max(gap.max(), 0.0) / ROOT2, max(-gap.min(), 0.0) / ROOT2


def measure(folder):
    forced_q = wrdata.read(folder / "force_q.dat", (Q, QB))
    forced_qb = wrdata.read(folder / "force_qb.dat", (Q, QB))
    zero, one = lobes((forced_q[Q], forced_q[QB]), (forced_qb[Q], forced_qb[QB]))
    figures = {"hold_snm_mv": 1000 * min(zero, one), "lobe_q0_mv": 1000 * zero, "lobe_q1_mv": 1000 * one}
    return figures, []


if __name__ == "__main__":
    sys.exit(wrdata.run("snm", measure))
