"""Read bitline droop margin."""

import sys

import numpy as np

from rapidports.measure import wrdata
from rapidports.measure.wrdata import MeasureError

PORT, BITLINE, SUPPLY, SENSE = "port", "bitline", "supply", "sense"
PORTS = ("A", "B")

# Supply agreement
# The evaluate and the trip sweeps are separate analyses, and a trip point taken at
# another supply would shift the margin, so their supplies must agree within 1%.
SUPPLY_TOLERANCE = 0.01


def endpoints(table):
    """Bitline and supply in volts at the end of each port's evaluate, as {port: (bitline, supply)}."""
    if sorted(table[PORT]) != [0.0, 1.0]:
        listed = ", ".join(f"{value:g}" for value in table[PORT])
        raise MeasureError(f"droop.dat: the port column holds {listed}, where one row each for 0 and 1 is expected")
    return {PORTS[int(port)]: (bitline, supply)
            for port, bitline, supply in zip(table[PORT], table[BITLINE], table[SUPPLY])}


def trip(bitline, sense, name):
    """The inverter input in volts at which its output equals it."""
    if not np.all(np.diff(bitline) > 0):
        raise MeasureError(f"{name}: the bitline column is not rising")

    # Count sign changes of sense - bitline
    # Rows where the two are equal are left out of the count, so a curve that only
    # touches the bitline (an output stuck at a rail) does not count as crossing it.
    gap = sense - bitline
    signs = np.sign(gap[gap != 0])
    crossings = np.count_nonzero(signs[1:] != signs[:-1])
    if crossings == 0:
        raise MeasureError(f"{name}: sense never crosses the bitline")
    if crossings > 1:
        raise MeasureError(f"{name}: sense crosses the bitline {crossings} times, where an inverter crosses it once")
    if signs[0] < 0:
        raise MeasureError(f"{name}: sense rises through the bitline, so the curve is no inverter")

    # Interpolate from the last row above the bitline to the next
    before = np.flatnonzero(gap > 0)[-1]
    after = before + 1
    fraction = gap[before] / (gap[before] - gap[after])
    return bitline[before] + fraction * (bitline[after] - bitline[before])


def check_supply(port, supply, end):
    if abs(supply - end) > SUPPLY_TOLERANCE * end:
        raise MeasureError(f"port {port} was read at a supply of {supply:.4f} V, "
                           f"but its trip sweep ended at {end:.4f} V")


def measure(folder):
    ends = endpoints(wrdata.read(folder / "droop.dat", (PORT, BITLINE, SUPPLY)))

    # Find each port's trip point and margin
    trips, margins = {}, {}
    for port in PORTS:
        name = f"trip_{port.lower()}.dat"
        sweep = wrdata.read(folder / name, (BITLINE, SENSE))
        trips[port] = trip(sweep[BITLINE], sweep[SENSE], name)
        bitline, supply = ends[port]
        check_supply(port, supply, sweep[BITLINE][-1])
        margins[port] = bitline - trips[port]

    # Name the port that sets the figure
    setting = min(PORTS, key=margins.get)
    worst = margins[setting]
    side = "above" if worst >= 0 else "below"
    note = f"port {setting} sets the figure, its bitline ends {1000 * abs(worst):.1f} mV {side} its trip point"

    figures = {
        "droop_margin_mv": 1000 * worst,
        "margin_a_mv": 1000 * margins["A"],
        "margin_b_mv": 1000 * margins["B"],
        "trip_a_mv": 1000 * trips["A"],
        "trip_b_mv": 1000 * trips["B"],
        "bitline_a_mv": 1000 * ends["A"][0],
        "bitline_b_mv": 1000 * ends["B"][0],
    }
    return figures, [note]


if __name__ == "__main__":
    sys.exit(wrdata.run("droop", measure))
