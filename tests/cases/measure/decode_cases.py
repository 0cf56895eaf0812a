"""Decode post script cases"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
PERIOD = 10.0
EDGE = 0.125
FINE, COARSE, MARGIN = 0.01, 0.5, 0.05
WORDLINES = [f"{kind}{word}" for kind in ("wwl", "rwla", "rwlb") for word in range(8)]
NAMES = ["time", "supply", "clk2", *WORDLINES]
HEADER = "cycle,rw,rfen,ada,adb,apply_ns"


def pulse(start, rise, fall, level=1.0, edge=EDGE):
    """Corners in ns and volts of a trapezoid that starts up at rise and down at fall of the cycle at start."""
    return [(start + rise, 0.0), (start + rise + edge, level * VDD),
            (start + fall, level * VDD), (start + fall + edge, 0.0)]


def wordline(start, rise=4.2, fall=8.2):
    """An addressed wordline, by default 200 ps after clk2 rises at 50% and 250 ps after it falls at 10%."""
    return pulse(start, rise, fall)


def addressed(rw, rfen, ada, adb):
    if not rfen:
        return []
    return [f"wwl{ada}"] if rw else [f"rwla{ada}", f"rwlb{adb}"]


def samples(corners, end):
    """A time grid with every corner, fine steps across each edge and coarse steps elsewhere."""
    times = [np.arange(0, end + COARSE / 2, COARSE), [end]]
    for points in corners:
        for (early, low), (late, high) in zip(points, points[1:]):
            times.append([early, late])
            if low != high:
                first, last = np.ceil((early - MARGIN) / FINE), np.floor((late + MARGIN) / FINE)
                times.append(FINE * np.arange(first, last + 1))
    grid = np.unique(np.round(np.concatenate(times), 6))
    return grid[(grid >= 0) & (grid <= end)]


def write_data(path, columns, end):
    time = samples(columns.values(), end)
    values = {name: np.interp(time, *zip(*points)) if points else np.zeros_like(time)
              for name, points in columns.items()}
    values["supply"] = np.full_like(time, VDD)
    lines = [" ".join(NAMES)]
    for row, moment in enumerate(time):
        fields = [f"{moment * 1e-9:.7e}"] + [f"{values[name][row]:.6g}" for name in NAMES[1:]]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(HERE)}")


def case(name, rows, shapes=None, extra=(), end=None, clock=None, data=True):
    """Write one case folder from table rows of (rw, rfen, ada, adb, apply_ns).

    shapes replaces the pulse of an addressed wordline, keyed by (cycle, wordline), and
    None leaves it low. extra adds (wordline, corners) pulses, and clock names the cycles
    that get no clk2 pulse.
    """
    folder = HERE / f"decode_{name}"
    folder.mkdir(exist_ok=True)
    table = [HEADER] + [f"{number},{rw},{rfen},{ada},{adb},{apply_ns}"
                        for number, (rw, rfen, ada, adb, apply_ns) in enumerate(rows)]
    (folder / "cycles.csv").write_text("\n".join(table) + "\n")
    print(f"wrote {(folder / 'cycles.csv').relative_to(HERE)}")
    if not data:
        return folder

    # Place the clock and the wordline pulses
    shapes = shapes or {}
    pulses = {name: [] for name in NAMES[2:]}
    for number, (rw, rfen, ada, adb, _) in enumerate(rows):
        start = PERIOD * number
        if number not in (clock or ()):
            pulses["clk2"].append(pulse(start, 4.0, 8.0))
        for line in addressed(rw, rfen, ada, adb):
            shape = shapes.get((number, line), wordline(start))
            if shape is not None:
                pulses[line].append(shape)
    for line, corners in extra:
        pulses[line].append(corners)
    columns = {name: [point for piece in sorted(pieces) for point in piece] for name, pieces in pulses.items()}

    write_data(folder / "decode.dat", columns, PERIOD * len(rows) + 0.5 if end is None else end)
    return folder


# Write the figure cases
READ, WRITE = 0, 1
case("hand", [(READ, 1, 2, 5, 9.0), (WRITE, 1, 6, 1, 9.0), (READ, 0, 3, 4, 9.0)],
     shapes={(1, "wwl6"): wordline(10, rise=4.25, fall=8.25)})
case("peak_10_1", [(READ, 1, 0, 7, 9.0), (WRITE, 1, 3, 3, 9.0)], extra=[("rwlb2", pulse(10, 5.0, 5.5, 0.101))])
case("peak_9_9", [(READ, 1, 0, 7, 9.0), (WRITE, 1, 3, 3, 9.0)], extra=[("rwlb2", pulse(10, 5.0, 5.5, 0.099))])
two_reads = [(READ, 1, 1, 6, 9.0), (READ, 1, 4, 3, 9.0)]
case("peak_first", two_reads, extra=[("wwl3", pulse(0, 5.0, 5.5, 0.3)), ("rwla5", pulse(10, 5.0, 5.5, 0.2))])
case("peak_second", two_reads, extra=[("wwl3", pulse(0, 5.0, 5.5, 0.2)), ("rwla5", pulse(10, 5.0, 5.5, 0.3))])
read_then_idle = [(READ, 1, 2, 5, 9.0), (READ, 0, 2, 5, 9.0)]
case("slow_rise_a", read_then_idle, shapes={(0, "rwla2"): wordline(0, rise=4.3), (0, "rwlb5"): wordline(0, fall=8.3)})
case("slow_rise_b", read_then_idle, shapes={(0, "rwlb5"): wordline(0, rise=4.3), (0, "rwla2"): wordline(0, fall=8.3)})
read_then_write = [(READ, 1, 2, 5, 9.0), (WRITE, 1, 4, 4, 9.0)]
case("wrong_word", read_then_write, shapes={(0, "rwla2"): None}, extra=[("rwla3", wordline(0))])
stuck = wordline(10)[:2] + [(20.0, VDD)]
case("no_fall", [(WRITE, 1, 1, 1, 9.0), (READ, 1, 6, 0, 9.0)], shapes={(1, "rwlb0"): stuck}, end=20.0)

# Write the failing cases
case("missing", read_then_write, data=False)
garbled = case("garbled", read_then_write)
lines = (garbled / "decode.dat").read_text().splitlines()
fields = lines[8].split()
fields[2] = "1.8#"
lines[8] = " ".join(fields)
(garbled / "decode.dat").write_text("\n".join(lines) + "\n")
header = case("header", read_then_write)
text = (header / "decode.dat").read_text()
(header / "decode.dat").write_text(text.replace("rwlb7", "rwlb_7", 1))
bad_address = case("bad_address", read_then_write)
text = (bad_address / "cycles.csv").read_text()
(bad_address / "cycles.csv").write_text(text.replace("1,1,1,4,4,9.0", "1,1,1,8,4,9.0"))
case("short", read_then_write, end=15.0)
case("no_clock", read_then_write, clock=[1])
