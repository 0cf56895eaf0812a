"""Access post script cases"""

import csv
from pathlib import Path
from typing import NamedTuple

import numpy as np

HERE = Path(__file__).resolve().parent
TABLE = HERE.parents[2] / "benches" / "access_reads.csv"
HEADER = "evaluation,port,bit,word,value"
VDD = 1.8
FINE, COARSE, MARGIN, END = 0.05, 0.25, 0.01, 17.0
EDGE, RAMP = 0.125, 0.1
CLK2 = ((1.0, 5.0), (11.0, 15.0))
CLK1 = (7.0, 10.0)
RISES = [rise + EDGE / 2 for rise, _ in CLK2]
FALLS = [fall + EDGE / 2 for _, fall in CLK2]
ACCESS, RELEASE, TURN_ON = 1.2, 0.3, 0.4
WORDLINE_RISE, WORDLINE_FALL = 0.6, 0.7
OUTPUTS = [f"{port}{bit}" for bit in (0, 7) for port in "ab"]
OTHERS = [f"{port}{bit}" for bit in range(1, 7) for port in "ab"]
WORDLINES = [f"rwl{port}{word}" for port in "ab" for word in range(8)]
NAMES = ["time", "supply", "clk2", *(f"{kind}{output}" for output in OUTPUTS for kind in ("q", "pg", "ng")),
         *(f"{kind}{bus}" for bus in OTHERS for kind in ("pg", "ng")), "pca", "pcb", *WORDLINES]

# Each precharge falls as clk1 passes half the supply and rises back as it falls, each in
# RAMP ns, so it is on below 90% of the supply from 7.0725 to 10.1525 ns.
PRECHARGE = [(CLK1[0] + EDGE / 2, VDD), (CLK1[0] + EDGE / 2 + RAMP, 0.0),
             (CLK1[1] + EDGE / 2, 0.0), (CLK1[1] + EDGE / 2 + RAMP, VDD)]
PRECHARGE_ON = CLK1[0] + EDGE / 2 + 0.1 * RAMP


class Read(NamedTuple):
    evaluation: int
    port: str
    bit: int
    word: int
    value: int

    @property
    def output(self):
        return f"q{self.port}{self.bit}"

    @property
    def pull_up(self):
        return f"pg{self.port}{self.bit}"

    @property
    def pull_down(self):
        return f"ng{self.port}{self.bit}"

    @property
    def wordline(self):
        return f"rwl{self.port}{self.word}"


def parse(text):
    rows = list(csv.reader(text.splitlines()))[1:]
    return [Read(int(evaluation), port, int(bit), int(word), int(value))
            for evaluation, port, bit, word, value in rows]


def through(at, start, stop, level):
    """Corners of a straight ramp of RAMP ns from start to stop volts that crosses level at the time at."""
    begin = at - RAMP * (level - start) / (stop - start)
    return [(begin, start), (begin + RAMP, stop)]


def passing(at, start, stop):
    """A ramp that is 90% of the way from start to stop at the time at, as a valid or released level is."""
    return through(at, start, stop, start + 0.9 * (stop - start))


def clock(high_at_start=False):
    points = [(0.0, VDD if high_at_start else 0.0)]
    for number, (rise, fall) in enumerate(CLK2):
        if not (high_at_start and number == 0):
            points += [(rise, 0.0), (rise + EDGE, VDD)]
        points += [(fall, VDD), (fall + EDGE, 0.0)]
    return points


def waves(table, access, release, shapes, falls=None):
    """Corners in ns and volts of every output, gate, precharge and read wordline column.

    Each read moves its output from the level left by the evaluation before, turns its
    active gate on 0.4 ns after clk2 rises and off again after clk2 falls. Its wordline
    crosses half the supply 0.6 ns after clk2 rises and 10% 0.7 ns after clk2 falls, and
    the wordlines that no read selects stay at 0. In each evaluation the buses of bits 1
    to 6 turn their pull-down on and off as a read of 0 does.
    access sets the delay of a read and release the release of a bus, keyed by
    (evaluation, output), falls the wordline fall keyed by (evaluation, wordline), and
    shapes replaces the corners of a column in one evaluation, keyed by (evaluation, column).
    """
    falls = falls or {}
    evaluations = sorted({read.evaluation for read in table})
    points = {name: [] for name in NAMES[3:]}
    for name in WORDLINES:
        points[name].append((0.0, 0.0))
    for evaluation in evaluations:
        up, down = RISES[evaluation], FALLS[evaluation]
        selected = {read.wordline for read in table if read.evaluation == evaluation}
        for name in WORDLINES:
            late = falls.get((evaluation, name), WORDLINE_FALL)
            piece = [*through(up + WORDLINE_RISE, 0.0, VDD, VDD / 2), *passing(down + late, VDD, 0.0)]
            points[name] += shapes.get((evaluation, name), piece if name in selected else [])
    for bus in OUTPUTS + OTHERS:
        points[f"pg{bus}"].append((0.0, VDD))
        points[f"ng{bus}"].append((0.0, 0.0))
    for port in "ab":
        points[f"pc{port}"] = [(0.0, VDD), *PRECHARGE]
    for read in sorted(table):
        points[read.output] = points[read.output] or [(0.0, VDD * (1 - read.value))]
    for output in OUTPUTS:
        points[f"q{output}"] = points[f"q{output}"] or [(0.0, 0.0)]

    for read in sorted(table):
        key = (read.evaluation, read.output)
        up, down = RISES[read.evaluation], FALLS[read.evaluation]
        on, off = (0.0, VDD) if read.value else (VDD, 0.0)
        active, idle = (read.pull_up, read.pull_down) if read.value else (read.pull_down, read.pull_up)
        level, target = points[read.output][-1][1], VDD * read.value
        pieces = {
            read.output: [] if level == target else passing(up + access.get(key, ACCESS), level, target),
            active: [(up + TURN_ON, off), (up + TURN_ON + RAMP, on), *passing(down + release.get(key, RELEASE), on, off)],
            idle: [],
        }
        for name, piece in pieces.items():
            points[name] += shapes.get((read.evaluation, name), piece)

    # Pulse the pull-down of bits 1 to 6 in each evaluation
    for evaluation in evaluations:
        up, down = RISES[evaluation], FALLS[evaluation]
        for bus in OTHERS:
            late = release.get((evaluation, f"q{bus}"), RELEASE)
            piece = [(up + TURN_ON, 0.0), (up + TURN_ON + RAMP, VDD), *passing(down + late, VDD, 0.0)]
            points[f"ng{bus}"] += shapes.get((evaluation, f"ng{bus}"), piece)
            points[f"pg{bus}"] += shapes.get((evaluation, f"pg{bus}"), [])
    return points


def samples(points):
    """A time grid with every corner, 50 ps steps across each edge and coarse steps elsewhere."""
    # Keep every corner on the grid, so that a crossing between two rows lies on one straight ramp.
    times = [np.arange(0.0, END + COARSE / 2, COARSE), [END]]
    for column in points.values():
        for (early, low), (late, high) in zip(column, column[1:]):
            times.append([early, late])
            if low != high:
                first, last = np.ceil((early - MARGIN) / FINE), np.floor((late + MARGIN) / FINE)
                times.append(FINE * np.arange(first, last + 1))
    grid = np.unique(np.round(np.concatenate(times), 9))
    return grid[(grid >= 0) & (grid <= END)]


def write_data(path, points):
    grid = samples(points)
    columns = [grid * 1e-9, np.full_like(grid, VDD)]
    for name in NAMES[2:]:
        moments, levels = zip(*points[name])
        if np.any(np.diff(moments) <= 0):
            raise ValueError(f"{path}: the corners of {name} do not run forward in time")
        columns.append(np.interp(grid, moments, levels))

    lines = ["".join(f" {name:<17}" for name in NAMES).rstrip()]
    for row in zip(*columns):
        lines.append("".join(f" {value:.10e} " for value in row).rstrip())
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(HERE)}")


def case(name, access=None, release=None, shapes=None, table=None, rows=None, clock_high=False, data=True, falls=None):
    """Write one case folder.

    The waves follow table, the rows of a read table, by default the bench's. rows, when
    given, are written to the folder's own reads.csv.
    """
    folder = HERE / f"access_{name}"
    folder.mkdir(exist_ok=True)
    if rows is not None:
        (folder / "reads.csv").write_text("\n".join([HEADER, *rows]) + "\n")
        print(f"wrote {(folder / 'reads.csv').relative_to(HERE)}")

    # Place the clock, the outputs and the gates
    path = folder / "access.dat"
    if not data:
        path.unlink(missing_ok=True)
        return folder
    plan = parse(TABLE.read_text()) if table is None else parse("\n".join([HEADER, *table]))
    points = waves(plan, access or {}, release or {}, shapes or {}, falls)
    points["clk2"] = clock(clock_high)
    write_data(path, points)
    return folder


def edit(path, old, new):
    text = path.read_text()
    if old not in text:
        raise ValueError(f"{path}: no '{old}' to replace")
    path.write_text(text.replace(old, new, 1))
    print(f"edited {path.relative_to(HERE)}")


def turned_on(evaluation, off, on):
    up = RISES[evaluation]
    return [(up + TURN_ON, off), (up + TURN_ON + RAMP, on)]


def twitch(evaluation, release):
    """An ng that turns on just after clk2 falls and off again, passing 10% release ns after the fall."""
    down = FALLS[evaluation]
    return [(down + 0.1, 0.0), (down + 0.2, VDD), *passing(down + release, VDD, 0.0)]


# Write the hand calculation
hand = {
    (0, "qa0"): [(2.0, 0.0), (2.5, VDD)],
    (0, "pga0"): [(1.5, VDD), (1.6, 0.0), (5.2, 0.0), (5.5, VDD)],
    (0, "qa7"): [(2.2, VDD), (2.4, 0.0)],
    (0, "nga7"): [(1.5, 0.0), (1.6, VDD), (5.1, VDD), (5.3, 0.0)],
    (0, "qb0"): [(1.9, VDD), (2.3, 0.0)],
    (0, "ngb0"): [(1.5, 0.0), (1.6, VDD), (5.3, VDD), (5.4, 0.0)],
    (0, "qb7"): [(2.6, 0.0), (3.0, VDD)],
    (0, "pgb7"): [(1.5, VDD), (1.6, 0.0), (5.15, 0.0), (5.35, VDD)],
    (1, "qa0"): [(12.0, VDD), (12.4, 0.0)],
    (1, "nga0"): [(11.5, 0.0), (11.6, VDD), (15.2, VDD), (15.4, 0.0)],
    (1, "qa7"): [(12.5, 0.0), (13.5, VDD)],
    (1, "pga7"): [(11.5, VDD), (11.6, 0.0), (15.1, 0.0), (15.3, VDD)],
    (1, "qb0"): [(11.8, 0.0), (12.2, VDD)],
    (1, "pgb0"): [(11.5, VDD), (11.6, 0.0), (15.3, 0.0), (15.8, VDD)],
    (1, "qb7"): [(12.8, VDD), (13.4, 0.0)],
    (1, "ngb7"): [(11.5, 0.0), (11.6, VDD), (15.2, VDD), (15.5, 0.0)],
    (0, "rwlb7"): [(1.5, 0.0), (1.9, VDD), (5.5, VDD), (6.0, 0.0)],
    (0, "ngb3"): [(1.5, 0.0), (1.6, VDD), (5.4, VDD), (5.9, 0.0)],
    (0, "rwlb3"): [(9.9, 0.0), (10.025, VDD), (10.5, VDD), (10.625, 0.0)],
}
case("hand", shapes=hand)
case("clean")

# Write the cases next to the limits
case("2_999", access={(1, "qb7"): 2.999})
case("3_001", access={(1, "qb7"): 3.001})
case("release_0_999", release={(0, "qa7"): 0.999})
case("release_1_001", release={(0, "qa7"): 1.001})

# Write the pairs of unequal reads, each in both orders
SLOW, LESS_SLOW = 2.0, 1.6
pairs = {
    "evaluation_0": ((0, "qa0"), (1, "qa7")),
    "port_a": ((0, "qa0"), (0, "qb7")),
    "read_1": ((0, "qa0"), (0, "qa7")),
}
orders = {"evaluation_0": "evaluation_1", "port_a": "port_b", "read_1": "read_0"}
for first, (slower, other) in pairs.items():
    case(first, access={slower: SLOW, other: LESS_SLOW})
    case(orders[first], access={slower: LESS_SLOW, other: SLOW})

# Write a pair of reads of 0 on both ports, in both orders
case("fall_port_a", access={(0, "qa7"): SLOW, (0, "qb0"): LESS_SLOW})
case("fall_port_b", access={(0, "qa7"): LESS_SLOW, (0, "qb0"): SLOW})

# Write the half-supply crossings
# One read of each value ramps over 2 ns and one over 0.2 ns, so that the read that is last
# through half the supply is not the one that is last to be valid.
half = {
    (0, "qa0"): [(1.5, 0.0), (3.5, VDD)],
    (1, "qb0"): [(12.6, 0.0), (12.8, VDD)],
    (0, "qb0"): [(1.4, VDD), (3.4, 0.0)],
    (1, "qa0"): [(12.5, VDD), (12.7, 0.0)],
}
case("half", shapes=half)
case("stalled_rise", shapes={(0, "qa0"): [(2.0, 0.0), (2.4, 1.2)]})

# Write the pairs of unequal transitions, each in both orders
# Each output of the pair starts at 1.8 ns and ramps over 0.625 or 0.375 ns, 0.5 or 0.3 ns from
# 10% to 90%; the other reads ramp over 0.1 ns.
SLOW_RAMP, LESS_SLOW_RAMP = 0.625, 0.375


def ramp(start, stop, length):
    return [(1.8, start), (1.8 + length, stop)]


case("rise_transition_port_a", shapes={(0, "qa0"): ramp(0.0, VDD, SLOW_RAMP), (0, "qb7"): ramp(0.0, VDD, LESS_SLOW_RAMP)})
case("rise_transition_port_b", shapes={(0, "qa0"): ramp(0.0, VDD, LESS_SLOW_RAMP), (0, "qb7"): ramp(0.0, VDD, SLOW_RAMP)})
case("fall_transition_port_a", shapes={(0, "qa7"): ramp(VDD, 0.0, SLOW_RAMP), (0, "qb0"): ramp(VDD, 0.0, LESS_SLOW_RAMP)})
case("fall_transition_port_b", shapes={(0, "qa7"): ramp(VDD, 0.0, LESS_SLOW_RAMP), (0, "qb0"): ramp(VDD, 0.0, SLOW_RAMP)})

# Write the pairs of unequal releases
# In the same-read cases QA[0] reads 1 and its ng twitches on after clk2 falls, as a
# crowbar hazard would make it, so that both of its gates move in one release.
LATE, LESS_LATE = 0.7, 0.5
case("release_pg", release={(0, "qa0"): LATE}, shapes={(0, "nga0"): twitch(0, LESS_LATE)})
case("release_ng", release={(0, "qa0"): LESS_LATE}, shapes={(0, "nga0"): twitch(0, LATE)})
case("release_pg_other_read", release={(0, "qa0"): LATE, (0, "qa7"): LESS_LATE})
case("release_ng_other_read", release={(0, "qa0"): LESS_LATE, (0, "qa7"): LATE})
case("release_evaluation_0", release={(0, "qb7"): LATE, (1, "qb0"): LESS_LATE})
case("release_evaluation_1", release={(0, "qb7"): LESS_LATE, (1, "qb0"): LATE})

# Write the releases of buses that the table does not read
case("all_buses_0_999", release={(1, "qb3"): 0.999})
case("all_buses_1_001", release={(1, "qb3"): 1.001})
case("all_buses_evaluation_0", release={(0, "qa2"): LATE, (1, "qb5"): LESS_LATE})
case("all_buses_evaluation_1", release={(0, "qa2"): LESS_LATE, (1, "qb5"): LATE})
case("all_buses_stuck", shapes={(1, "nga4"): turned_on(1, 0.0, VDD)})

# Write the wordlines that reach into the precharge of clk1
just_clear = PRECHARGE_ON - FALLS[0]
case("precharge_late_wordline", falls={(0, "rwla0"): just_clear + 0.3})
case("precharge_both_ports", falls={(0, "rwla0"): just_clear + 0.3, (0, "rwlb7"): just_clear + 0.2})
case("precharge_just_clear", falls={(0, "rwla0"): just_clear})

# Write the wordline falls next to the project's 1 ns and in both orders
case("wordline_0_999", falls={(1, "rwlb0"): 0.999})
case("wordline_1_001", falls={(1, "rwlb0"): 1.001})
case("wordline_evaluation_0", falls={(0, "rwla0"): 0.9, (1, "rwla7"): 0.8})
case("wordline_evaluation_1", falls={(0, "rwla0"): 0.8, (1, "rwla7"): 0.9})
stuck = [*through(RISES[1] + WORDLINE_RISE, 0.0, VDD, VDD / 2)]
case("wordline_stuck", shapes={(1, "rwla7"): stuck})
no_wordline = case("no_wordline")
edit(no_wordline / "access.dat", " rwlb7", " rwl_b7")

# Write the glitches
up = RISES[0]
glitch = [*passing(up + 1.0, 0.0, VDD), (2.5, VDD), (2.7, 1.2), (2.9, 1.2), *through(up + 2.0, 1.2, VDD, 0.9 * VDD)]
case("glitch", shapes={(0, "qa0"): glitch})
dip = [*passing(up + 1.5, 0.0, VDD), (5.2, VDD), (5.3, 1.0), (5.6, 1.0), (5.7, VDD)]
case("dip_after_fall", shapes={(0, "qa0"): dip})
down = FALLS[1]
bounce = [*turned_on(1, VDD, 0.0), *passing(down + 0.3, 0.0, VDD), (15.5, VDD), (15.6, 1.2),
          *through(down + 0.8, 1.2, VDD, 0.9 * VDD)]
case("release_glitch", shapes={(1, "pga7"): bounce})

# Write the reads that are not valid when clk2 falls
# A wrong read turns the pull-up on where the table expects the pull-down, so the bus keeps its 1.
wrong_first = [*turned_on(0, VDD, 0.0), *passing(FALLS[0] + RELEASE, 0.0, VDD)]
case("wrong_value", shapes={(0, "qa7"): [], (0, "pga7"): wrong_first, (0, "nga7"): []})
wrong_last = [*turned_on(1, VDD, 0.0), *passing(FALLS[1] + RELEASE, 0.0, VDD)]
case("wrong_value_last", shapes={(1, "qb7"): [], (1, "pgb7"): wrong_last, (1, "ngb7"): []})
case("late", access={(0, "qb0"): FALLS[0] + 0.25 - RISES[0]})

# Write the drivers that stay on
case("stuck_last", shapes={(1, "pga7"): turned_on(1, VDD, 0.0)})
case("stuck_first", shapes={(0, "pga0"): [*turned_on(0, VDD, 0.0), *passing(RISES[1] + 0.25, 0.0, VDD)]})

# Write outputs that already hold their value when clk2 rises
# Port A reads bit 0 of word 0 and then of word 3, both 1, and port B reads word 7 twice, so
# neither bus moves in evaluation 1. Only evaluation 1 is timed.
held = ["0,a,0,0,1", "0,b,0,7,0", "1,a,0,3,1", "1,b,0,7,0"]
case("held", table=held, rows=held[2:])

# Write the failing data
case("missing", data=False)
garbled = case("garbled")
lines = (garbled / "access.dat").read_text().splitlines()
fields = lines[100].split()
fields[1] = "1.8V"
lines[100] = " ".join(fields)
(garbled / "access.dat").write_text("\n".join(lines) + "\n")
print(f"garbled {(garbled / 'access.dat').relative_to(HERE)}, line 101")
header = case("header")
edit(header / "access.dat", " pga7 ", " pg_a7 ")
no_precharge = case("no_precharge")
edit(no_precharge / "access.dat", " pca ", " pc_a ")
no_gate = case("no_gate")
edit(no_gate / "access.dat", " pgb4 ", " pg_b4 ")
case("no_rise", clock_high=True)
backwards = case("backwards")
lines = (backwards / "access.dat").read_text().splitlines()
lines[50], lines[51] = lines[51], lines[50]
(backwards / "access.dat").write_text("\n".join(lines) + "\n")
print(f"swapped lines 51 and 52 of {(backwards / 'access.dat').relative_to(HERE)}")

# Write the failing tables
bench = TABLE.read_text().splitlines()[1:]
case("no_table")
bad_header = case("bad_header", rows=bench)
edit(bad_header / "reads.csv", HEADER, "evaluation,port,bit,address,value")
bad_port = case("bad_port", rows=bench)
edit(bad_port / "reads.csv", "0,b,0,7,0", "0,c,0,7,0")
bad_value = case("bad_value", rows=bench)
edit(bad_value / "reads.csv", "1,a,7,7,1", "1,a,7,7,2")
case("repeated", rows=[*bench, "1,a,0,3,0"])
