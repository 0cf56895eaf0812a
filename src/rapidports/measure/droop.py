"""Read bitline droop margin."""

import sys

import numpy as np

from rapidports.measure import wrdata
from rapidports.measure.wrdata import MeasureError

TIME, SUPPLY, BITLINE, SENSE = "time", "supply", "bitline", "sense"
PORTS = ("A", "B")
BITLINES = {"A": "bitline_a", "B": "bitline_b"}

# Evaluate windows in ns
# Each port's window is the evaluate in which its bitline floats beside the other
# port's falling one. Outside it the bitline is precharged or read down on purpose,
# so only these windows count. They follow the wordline pulses of benches/droop.sp.
EVALUATES_NS = {"A": (4.0, 24.0), "B": (29.0, 49.0)}
TOLERANCE_NS = 1e-3

# Supply agreement
# The evaluate and the trip sweeps are separate analyses, and a trip point taken at
# another supply would shift the margin, so their supplies must agree within 1%.
SUPPLY_TOLERANCE = 0.01


def waveform(path):
    """The evaluate's columns with time in ns, checked to run forwards over both windows."""
    table = wrdata.read(path, (TIME, *BITLINES.values(), SUPPLY))
    time = table[TIME] * 1e9

    # Allow repeated times
    # wrdata rounds the time, so two of the tiny steps ngspice takes at a breakpoint
    # can print as one time.
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        row = backwards[0]
        raise MeasureError(f"{path.name}: the time column runs backwards from {time[row]:.3f} ns "
                           f"to {time[row + 1]:.3f} ns")

    # Check that both windows are covered
    for port in PORTS:
        start, end = EVALUATES_NS[port]
        if time[0] > start + TOLERANCE_NS:
            raise MeasureError(f"{path.name} starts at {time[0]:.3f} ns, "
                               f"after the evaluate of port {port} begins at {start:.3f} ns")
        if time[-1] < end - TOLERANCE_NS:
            raise MeasureError(f"{path.name} ends at {time[-1]:.3f} ns, "
                               f"before the evaluate of port {port} ends at {end:.3f} ns")
    table[TIME] = time
    return table


def lowest(time, bitline, start, end):
    """The time in ns and the level in volts of a bitline's lowest point from start to end ns."""
    # Take the window's edges between samples as well
    inside = (time > start) & (time < end)
    moments = np.concatenate(([start], time[inside], [end]))
    levels = np.concatenate(([np.interp(start, time, bitline)], bitline[inside], [np.interp(end, time, bitline)]))
    deepest = np.argmin(levels)
    return moments[deepest], levels[deepest]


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
    waves = waveform(folder / "droop.dat")
    time = waves[TIME]

    trips, lows, margins, notes = {}, {}, {}, []
    for port in PORTS:
        # Find the lowest bitline in the port's evaluate
        start, end = EVALUATES_NS[port]
        bitline = waves[BITLINES[port]]
        moment, level = lowest(time, bitline, start, end)
        lows[port] = (moment, level)
        notes.append(f"port {port}: the bitline is lowest at {level:.4f} V at {moment:.3f} ns, "
                     f"and at {np.interp(end, time, bitline):.4f} V when the evaluate ends at {end:g} ns")

        # Find the trip point and the margin
        name = f"trip_{port.lower()}.dat"
        sweep = wrdata.read(folder / name, (BITLINE, SENSE))
        trips[port] = trip(sweep[BITLINE], sweep[SENSE], name)
        check_supply(port, np.interp(moment, time, waves[SUPPLY]), sweep[BITLINE][-1])
        margins[port] = level - trips[port]

    # Name the port that sets the figure
    setting = min(PORTS, key=margins.get)
    worst = margins[setting]
    side = "above" if worst >= 0 else "below"
    notes.append(f"port {setting} sets the figure, its lowest bitline is {1000 * abs(worst):.1f} mV {side} "
                 f"its trip point, at {lows[setting][0]:.3f} ns")

    figures = {
        "droop_margin_mv": 1000 * worst,
        "margin_a_mv": 1000 * margins["A"],
        "margin_b_mv": 1000 * margins["B"],
        "trip_a_mv": 1000 * trips["A"],
        "trip_b_mv": 1000 * trips["B"],
        "lowest_a_mv": 1000 * lows["A"][1],
        "lowest_b_mv": 1000 * lows["B"][1],
    }
    return figures, notes


if __name__ == "__main__":
    sys.exit(wrdata.run("droop", measure))
