"""Write completion"""

import sys
from functools import partial
from pathlib import Path
from typing import NamedTuple

import numpy as np

from rapidports.measure import wrdata
from rapidports.measure.access import entry, settled
from rapidports.measure.decode import crossings
from rapidports.measure.wrdata import MeasureError

COLUMNS = ("evaluation", "word", "bit", "value")
WORDS = 8
BITS = 8
TIME, SUPPLY, CLOCK = "time", "supply", "clk2"
WRITE_WORDLINES = tuple(f"wwl{word}" for word in range(WORDS))
READ_WORDLINES = tuple(f"{kind}{word}" for kind in ("rwla", "rwlb") for word in range(WORDS))

# Levels as fractions of the supply
RAIL, HALF = 0.1, 0.5


class Cell(NamedTuple):
    evaluation: int
    word: int
    bit: int
    value: int

    @property
    def q(self):
        return f"q{self.word}_{self.bit}"

    @property
    def qb(self):
        return f"qb{self.word}_{self.bit}"

    @property
    def name(self):
        return f"word {self.word} bit {self.bit}, write {self.value} in evaluation {self.evaluation}"


def label(name):
    """RWLA[3] for rwla3."""
    return f"{name[:-1].upper()}[{name[-1]}]"


def written_cells(path):
    """The rows of a table of written cells as a list of Cell."""
    table = []
    for where, fields in wrdata.table(path, COLUMNS, "written cell"):
        numbers = {}
        for name, field in zip(COLUMNS, fields):
            try:
                numbers[name] = int(field)
            except ValueError:
                raise MeasureError(f"{where}: {name} is '{field}', which is not a whole number") from None
            if numbers[name] < 0:
                raise MeasureError(f"{where}: {name} is {numbers[name]}, which is negative")
        if numbers["word"] >= WORDS:
            raise MeasureError(f"{where}: word is {numbers['word']}, where a word runs from 0 to {WORDS - 1}")
        if numbers["bit"] >= BITS:
            raise MeasureError(f"{where}: bit is {numbers['bit']}, where a bit runs from 0 to {BITS - 1}")
        if numbers["value"] not in (0, 1):
            raise MeasureError(f"{where}: value is {numbers['value']}, where 0 or 1 is expected")
        table.append(Cell(**numbers))

    # Check that each evaluation writes one word, and no cell twice
    words, seen = {}, set()
    for cell in table:
        earlier = words.setdefault(cell.evaluation, cell.word)
        if earlier != cell.word:
            raise MeasureError(f"{path}: evaluation {cell.evaluation} writes words {earlier} and {cell.word}, "
                               f"where a write cycle writes one word")
        if (cell.evaluation, cell.bit) in seen:
            raise MeasureError(f"{path}: {cell.name} is listed twice")
        seen.add((cell.evaluation, cell.bit))

    # Check that the evaluations run from 0 without a gap
    for expected in range(max(words) + 1):
        if expected not in words:
            raise MeasureError(f"{path}: evaluation {expected} writes no cell, where the evaluations count from 0")
    return table


def clock_edges(time, clock, supply, count):
    rising = crossings(time, clock, HALF * supply, True)
    falling = crossings(time, clock, HALF * supply, False)
    if len(rising) != count or len(falling) != count:
        raise MeasureError(f"clk2 rises {len(rising)} and falls {len(falling)} times, "
                           f"where the table of written cells holds {count} evaluations")
    if np.any(falling < rising) or np.any(rising[1:] < falling[:-1]):
        raise MeasureError("clk2 falls before it rises in an evaluation")
    return rising, falling


def targets(cell, supply):
    """For q and then qb: the level that ends the write, whether the node rises to it, and the test of being there."""
    high, low = (1 - RAIL) * supply, RAIL * supply
    up = (high, True, lambda v: v >= high)
    down = (low, False, lambda v: v <= low)
    return (up, down) if cell.value else (down, up)


def peaks(time, data, names, start, stop, supply):
    """(peak in percent of the supply, name) of each named column between start and stop."""
    window = (time >= start) & (time <= stop)
    return [(100 * float(data[name][window].max()) / supply, name) for name in names]


def judge(data, table):
    """The figures and notes of a run, from its columns in volts and seconds."""
    # Allow repeated times
    # wrdata prints eight digits, so two steps at a breakpoint can print at one time.
    time = data[TIME] * 1e9
    if np.any(np.diff(time) < 0):
        raise MeasureError("write.dat: the time column runs backwards")
    supply = float(np.median(data[SUPPLY]))
    if not supply > 0:
        raise MeasureError(f"write.dat: the supply is {supply:.3f} V")
    count = max(cell.evaluation for cell in table) + 1
    rising, falling = clock_edges(time, data[CLOCK], supply, count)
    ends = [*rising[1:], float(time[-1])]
    starts = [float(time[0]), *ends[:-1]]
    words = {cell.evaluation: cell.word for cell in table}

    completions, strays, notes, errors = [], [], [], []
    for evaluation in range(count):
        up, down, start, end = rising[evaluation], falling[evaluation], starts[evaluation], ends[evaluation]
        addressed = f"wwl{words[evaluation]}"

        # Find the addressed wordline rising at half the supply
        risen = crossings(time, data[addressed], HALF * supply, True)
        risen = risen[(risen >= up) & (risen <= down)]
        if risen.size:
            begin = float(risen[0])
        else:
            notes.append(f"{label(addressed)} does not rise while clk2 is high in evaluation {evaluation}, "
                         f"so its cells count from clk2 rising")
            begin = up

        # Time each cell to the later of q and qb at its rail
        for cell in (cell for cell in table if cell.evaluation == evaluation):
            nodes = {"q": data[cell.q], "qb": data[cell.qb]}
            aims = dict(zip(nodes, targets(cell, supply)))
            before = {node: float(np.interp(up, time, values)) for node, values in nodes.items()}
            if (before["q"] > before["qb"]) == bool(cell.value):
                raise MeasureError(f"{cell.name} already holds {cell.value} when clk2 rises "
                                   f"(q {before['q']:.3f} V, qb {before['qb']:.3f} V), so its write can't be timed")
            reached = {}
            for node, values in nodes.items():
                level, rises, inside = aims[node]
                held = settled(time, values, begin, down, inside)
                if held is not None:
                    reached[node] = entry(time, values, level, rises, held) - begin
            if len(reached) < len(nodes):
                notes.append(f"{cell.name} does not reach its value before clk2 falls, "
                             f"so it counts the whole window of {end - begin:.3f} ns")
                completions.append((end - begin, cell))
            else:
                notes.append(f"{cell.name}: q settles {reached['q']:.3f} ns and qb {reached['qb']:.3f} ns "
                             f"after the wordline rises")
                completions.append((max(reached.values()), cell))

            # Check the value at the end of the evaluation
            after = {node: float(np.interp(end, time, values)) for node, values in nodes.items()}
            if not all(aims[node][2](after[node]) for node in nodes):
                errors.append(f"{cell.name} ends at q {after['q']:.3f} V and qb {after['qb']:.3f} V, "
                              f"not at its written value")

        # Find the highest of the write wordlines that stay low
        others = [name for name in WRITE_WORDLINES if name != addressed]
        strays += [(peak, name, evaluation) for peak, name in peaks(time, data, others, start, end, supply)]

    # Pick the worst write and the highest peaks
    write = max(completions, key=lambda item: item[0])
    stray = max(strays)
    read = max(peaks(time, data, READ_WORDLINES, time[0], time[-1], supply))
    ones = [delay for delay, cell in completions if cell.value]
    zeros = [delay for delay, cell in completions if not cell.value]
    notes = [f"{write[1].name} sets write_completion_ns at {write[0]:.3f} ns",
             f"{label(stray[1])} in evaluation {stray[2]} sets unselected_wwl_peak_pct, "
             f"it peaks at {stray[0]:.1f}% of the supply",
             f"{label(read[1])} sets read_wl_peak_pct, it peaks at {read[0]:.1f}% of the supply",
             *notes, *errors]
    figures = {
        "write_completion_ns": write[0],
        "write_1_ns": max(ones) if ones else float("nan"),
        "write_0_ns": max(zeros) if zeros else float("nan"),
        "unselected_wwl_peak_pct": stray[0],
        "read_wl_peak_pct": read[0],
        "write_errors": len(errors),
        "writes_timed": len(completions),
    }
    return {name: value for name, value in figures.items() if value == value}, notes


def measure(folder, table):
    plan = written_cells(table)
    names = {TIME, SUPPLY, CLOCK, *WRITE_WORDLINES, *READ_WORDLINES}
    for cell in plan:
        names |= {cell.q, cell.qb}
    data = wrdata.read(folder / "write.dat", sorted(names))
    return judge(data, plan)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python -m rapidports.measure.write TABLE", file=sys.stderr)
        return 2
    return wrdata.run("write", partial(measure, table=Path(arguments[0])))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
