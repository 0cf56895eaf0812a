"""Write post script cases"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
EDGE = 0.125
WORDLINE_EDGE = 0.1
RAMP = 0.2
END = 16.5
FINE, COARSE, MARGIN = 0.01, 0.5, 0.05
CLOCK = ((1.0, 5.0), (11.0, 15.0))
WRITE_WORDLINES = [f"wwl{word}" for word in range(8)]
READ_WORDLINES = [f"{kind}{word}" for kind in ("rwla", "rwlb") for word in range(8)]
HEADER = "evaluation,word,bit,value"

# The bench's written cells, as (evaluation, word, bit, value)
CELLS = ((0, 0, 0, 1), (0, 0, 7, 0), (1, 7, 0, 0), (1, 7, 7, 1))

# Addressed wordlines cross half the supply 300 ps after clk2 starts to rise
BEGIN = {0: 1.3, 1: 11.3}


def pulse(rise, fall, level=1.0, edge=EDGE):
    """Corners in ns and volts of a trapezoid that starts up at rise and down at fall."""
    return [(rise, 0.0), (rise + edge, level * VDD), (fall, level * VDD), (fall + edge, 0.0)]


def wordline(evaluation):
    rise = BEGIN[evaluation] - WORDLINE_EDGE / 2
    return pulse(rise, CLOCK[evaluation][1] + 0.25, edge=WORDLINE_EDGE)


def settles(evaluation, done):
    """A ramp that passes 90% of its swing done ns after the wordline crosses half the supply."""
    start = BEGIN[evaluation] + done - 0.9 * RAMP
    return (start, start + RAMP)


def node(old, ramp, back=None):
    """Corners of a stored node that starts at old, moves to the other rail over ramp and may return at back."""
    new = VDD - old
    if ramp is None:
        return [(0.0, old), (END, old)]
    corners = [(0.0, old), (ramp[0], old), (ramp[1], new)]
    if back is not None:
        corners += [(back, new), (back + RAMP, old)]
    return corners + [(END, corners[-1][1])]


def samples(corners):
    """A time grid with every corner, fine steps across each edge and coarse steps elsewhere."""
    times = [np.arange(0, END + COARSE / 2, COARSE), [END]]
    for points in corners:
        for (early, low), (late, high) in zip(points, points[1:]):
            times.append([early, late])
            if low != high:
                first, last = np.ceil((early - MARGIN) / FINE), np.floor((late + MARGIN) / FINE)
                times.append(FINE * np.arange(first, last + 1))
    grid = np.unique(np.round(np.concatenate(times), 6))
    return grid[(grid >= 0) & (grid <= END)]


def write_data(path, columns, end):
    names = list(columns)
    time = samples(columns.values())
    time = time[time <= end]
    values = {name: np.interp(time, *zip(*points)) if points else np.zeros_like(time)
              for name, points in columns.items()}
    lines = [" ".join(["time", *names])]
    for row, moment in enumerate(time):
        fields = [f"{moment * 1e-9:.7e}"] + [f"{values[name][row]:.6g}" for name in names]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(HERE)}")


def case(name, flips=None, extra=(), wordlines=None, clocks=(0, 1), end=END, data=True):
    """Write one case folder for the bench's written cells.

    flips gives a cell, keyed by (word, bit), its own q and qb ramps and the time at which
    it returns to its old value: {"q": ramp, "qb": ramp, "back": time}, where a ramp of None
    never moves. Other cells pass 90% of their swing 280 ps (q) and 230 ps (qb) after their
    wordline. wordlines names the evaluations whose wordline rises, clocks those that
    get a clk2 pulse, and extra adds (column, corners) pulses.
    """
    folder = HERE / f"write_{name}"
    folder.mkdir(exist_ok=True)
    rows = [HEADER] + [",".join(map(str, cell)) for cell in CELLS]
    (folder / "cells.csv").write_text("\n".join(rows) + "\n")
    print(f"wrote {(folder / 'cells.csv').relative_to(HERE)}")
    if not data:
        return folder

    # Place the clock and the addressed wordlines
    columns = {"supply": [(0.0, VDD), (END, VDD)], "clk2": []}
    columns |= {line: [] for line in WRITE_WORDLINES + READ_WORDLINES}
    for evaluation in clocks:
        columns["clk2"] += pulse(*CLOCK[evaluation])
    for evaluation in (0, 1) if wordlines is None else wordlines:
        word = next(cell[1] for cell in CELLS if cell[0] == evaluation)
        columns[f"wwl{word}"] += wordline(evaluation)

    # Flip the written cells
    flips = flips or {}
    for evaluation, word, bit, value in CELLS:
        flip = {"q": settles(evaluation, 0.28), "qb": settles(evaluation, 0.23), "back": None}
        flip |= flips.get((word, bit), {})
        old = 0.0 if value else VDD
        columns[f"q{word}_{bit}"] = node(old, flip["q"], flip["back"])
        columns[f"qb{word}_{bit}"] = node(VDD - old, flip["qb"], flip["back"])
    for line, corners in extra:
        columns[line] = sorted(columns[line] + corners)

    write_data(folder / "write.dat", columns, end)
    return folder


# Write the figure cases
# The hand case's ramps are worked out in tests/test_measure_write.py.
case("hand", flips={
    (0, 0): {"q": (1.40, 1.60), "qb": (1.35, 1.55)},
    (0, 7): {"q": (1.35, 1.45), "qb": (1.40, 1.80)},
    (7, 0): {"q": (11.40, 11.60), "qb": (11.45, 11.65)},
    (7, 7): {"q": (11.50, 12.00), "qb": (11.40, 11.60)},
}, extra=[("wwl3", pulse(13.0, 13.5, 0.04)), ("rwla5", pulse(3.0, 3.5, 0.02))])
case("limit_1_499", flips={(7, 7): {"q": settles(1, 1.499)}})
case("limit_1_501", flips={(7, 7): {"q": settles(1, 1.501)}})
case("first_slower", flips={(0, 0): {"q": settles(0, 0.8)}})
case("second_slower", flips={(7, 0): {"q": settles(1, 0.8)}})
case("q_later", flips={(0, 7): {"q": settles(0, 0.9), "qb": settles(0, 0.6)}})
case("qb_later", flips={(0, 7): {"q": settles(0, 0.6), "qb": settles(0, 0.9)}})
case("peak_10_1", extra=[("wwl3", pulse(13.0, 13.5, 0.101))])
case("peak_9_9", extra=[("wwl3", pulse(13.0, 13.5, 0.099))])
case("no_flip", flips={(7, 7): {"q": None, "qb": None}})
case("late", flips={(0, 0): {"q": settles(0, 4.5)}})
case("lost", flips={(7, 0): {"back": 15.8}})
case("read_wordline", extra=[("rwlb2", pulse(11.25, 15.25))])
case("no_wordline", flips={(7, 0): {"q": None, "qb": None}, (7, 7): {"q": None, "qb": None}}, wordlines=[0])

# Write the failing cases
case("missing", data=False)
garbled = case("garbled")
lines = (garbled / "write.dat").read_text().splitlines()
fields = lines[8].split()
fields[3] = "0.0#"
lines[8] = " ".join(fields)
(garbled / "write.dat").write_text("\n".join(lines) + "\n")
header = case("header")
text = (header / "write.dat").read_text()
(header / "write.dat").write_text(text.replace(" qb7_7", " qb7_7x", 1))
garbled_table = case("garbled_table")
text = (garbled_table / "cells.csv").read_text()
(garbled_table / "cells.csv").write_text(text.replace("1,7,0,0", "1,7,O,0"))
case("no_clock", clocks=[0])
case("short", end=14.0)
already = case("already", flips={(7, 0): {"q": None, "qb": None}})
text = (already / "cells.csv").read_text()
(already / "cells.csv").write_text(text.replace("1,7,0,0", "1,7,0,1"))
