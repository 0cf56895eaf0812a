"""The 16-cycle pattern and the all-words run."""

import hashlib
import os
import re
import sys
from functools import partial
from pathlib import Path
from typing import NamedTuple

import numpy as np

from rapidports.measure import wrdata
from rapidports.measure.decode import crossings
from rapidports.measure.wrdata import MeasureError

WORDS, BITS = 8, 8
PORTS = ("a", "b")
FIELDS = ("rfen", "rw", "rfs", "ada", "adb", "md", "y")
LARGEST = {"rfen": 1, "rw": 1, "rfs": 1, "ada": WORDS - 1, "adb": WORDS - 1, "md": 255, "y": 255}
TIME, SUPPLY = "time", "supply"

# Levels as fractions of the supply
VALID_HIGH, VALID_LOW, HALF = 0.9, 0.1, 0.5
CLOCK_START = 0.1

# The level of every bus before the first cycle, at which its bias holds it
START_LEVEL = 0

# Weak bias and load of each bus in the decks. A released bus moves towards the bias rail
# with their time constant. The release that it gives from the distance moved reads late
# by the share of the bus's own drain and wire capacitance, and early by the time that a
# driver still partly on lets the bus move.
BIAS_OHMS, LOAD_FARADS = 50e3, 50e-15
TAU_NS = BIAS_OHMS * LOAD_FARADS * 1e9

# A bus that has moved less than this share of the supply towards its bias by the time
# the next clk1 starts to rise is still driven
MOVED = 0.01


class Cycle(NamedTuple):
    rfen: int
    rw: int
    rfs: int
    ada: int
    adb: int
    md: int
    y: int

    @property
    def kind(self):
        """read, write or off (rfen low)."""
        if not self.rfen:
            return "off"
        return "write" if self.rw else "read"

    @property
    def data(self):
        """The word that the input latch holds: md while rfs is 1, else y."""
        return self.md if self.rfs else self.y


class Timing(NamedTuple):
    """One cycle, in ns: the inputs change, clk1 rises lead ns later, then the gap, clk2, and the hold
    from clk2 falling to the next cycle's input change."""
    start: float
    lead: float
    clk1: float
    gap: float
    clk2: float
    hold: float
    sample: float

    @property
    def cycle(self):
        return self.lead + self.clk1 + self.gap + self.clk2 + self.hold

    def begin(self, number):
        """The time at which cycle number (from 0) starts: the inputs change."""
        return self.start + number * self.cycle

    def clk1_rise(self, number):
        return self.begin(number) + self.lead

    def clk2_rise(self, number):
        return self.clk1_rise(number) + self.clk1 + self.gap


# The pattern runs in 7 ns cycles: the inputs change as clk1 rises, clk1 is high for 2 ns,
# clk2 rises 0.5 ns after clk1 falls and is high for 3.5 ns, and the next cycle starts 1 ns
# after clk2 falls. The buses are sampled 3 ns after clk2 rises. Cycles of 5.5 ns, with clk1
# high for 1 ns, lost writes at ss_hot and reads at ss_cold (doc/design_review.rst, X1). The
# all-words run judges decoding at tt, where clk1 high for 1 ns and a sample 2 ns after clk2
# rises keep their margins.
TIMINGS = {
    "pattern": Timing(start=0.5, lead=0.0, clk1=2.0, gap=0.5, clk2=3.5, hold=1.0, sample=3.0),
    "all_words": Timing(start=0.5, lead=0.0, clk1=1.0, gap=0.3, clk2=2.2, hold=1.0, sample=2.0),
}


def cycles(path):
    """The cycles of a pattern file: one line of seven hexadecimal fields a cycle, // starts a comment."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: can't be read ({getattr(error, 'strerror', None) or error})") from None
    plan = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("//", 1)[0].split()
        if not fields:
            continue
        where = f"{path}, line {number}"
        if len(fields) != len(FIELDS):
            raise MeasureError(f"{where}: {len(fields)} fields where a cycle has {len(FIELDS)} ({' '.join(FIELDS)})")
        values = {}
        for name, field in zip(FIELDS, fields):
            if not re.fullmatch(r"[0-9a-fA-F]+", field):
                raise MeasureError(f"{where}: {name} is '{field}', which is not hexadecimal")
            values[name] = int(field, 16)
            if values[name] > LARGEST[name]:
                raise MeasureError(f"{where}: {name} is {field}, above its largest value {LARGEST[name]:x}")
        plan.append(Cycle(**values))
    if not plan:
        raise MeasureError(f"{path}: the file holds no cycle")
    return plan


def expected(plan):
    """The words read in each cycle, {port: word}, or None where both buses must be released."""
    words, reads = {}, []
    for number, cycle in enumerate(plan, start=1):
        if cycle.kind == "read":
            for port, address in zip(PORTS, (cycle.ada, cycle.adb)):
                if address not in words:
                    raise MeasureError(f"cycle {number}: port {port} reads word {address} before any write to it")
            reads.append({"a": words[cycle.ada], "b": words[cycle.adb]})
        else:
            reads.append(None)
            if cycle.kind == "write":
                words[cycle.ada] = cycle.data
    return reads


def checked_bits(plan):
    """The data bits that the enabled reads compare, on both ports."""
    return sum(len(PORTS) * BITS for read in expected(plan) if read is not None)


def bias(plan):
    """The rail (0 or 1) of each bus's weak bias in each cycle, as [{(port, bit): rail}].

    In a read cycle the rail is the opposite of the bit read, so the driver must overcome
    it. In a cycle whose buses are released it is the opposite of the level that the bus
    holds as the cycle starts, so a released bus moves over to it and a driven one does not.
    """
    level = {(port, bit): START_LEVEL for port in PORTS for bit in range(BITS)}
    rails = []
    for read in expected(plan):
        if read is None:
            rail = {key: 1 - value for key, value in level.items()}
            level = dict(rail)
        else:
            level = {(port, bit): read[port] >> bit & 1 for port in PORTS for bit in range(BITS)}
            rail = {key: 1 - value for key, value in level.items()}
        rails.append(rail)
    return rails


def edges(time, clock, supply, name, count):
    rising = crossings(time, clock, HALF * supply, True)
    falling = crossings(time, clock, HALF * supply, False)
    if len(rising) != count:
        raise MeasureError(f"{name} rises {len(rising)} times, where the pattern needs {count}")
    return rising, falling


def released(time, bus, driven, rail, supply, start, stop):
    """The release of a bus from the distance it has moved towards its bias rail by stop.

    driven is the level that the bus held while it was driven, and start the time at which
    clk2 fell. The result is the release after start in ns, or None while the bus has moved
    less than MOVED of the supply.
    """
    toward = 1.0 if rail else -1.0
    moved = toward * (float(np.interp(stop, time, bus)) - driven)
    if moved < MOVED * supply:
        return None
    room = abs(rail * supply - driven)
    fraction = moved / room if room > moved else 1.0 - 1e-9
    since = -TAU_NS * np.log(1.0 - fraction)
    return max(stop - since - start, 0.0)


def judge(data, plan, timing):
    """The figures and notes of a run, from its columns in volts and seconds."""
    time = data[TIME] * 1e9
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time column runs backwards")
    supply = float(np.median(data[SUPPLY]))
    if not supply > 0:
        raise MeasureError(f"the supply is {supply:.3f} V")
    reads, rails = expected(plan), bias(plan)
    up, down = edges(time, data["clk2"], supply, "clk2", len(plan))
    if len(down) != len(plan) or np.any(down < up):
        raise MeasureError(f"clk2 falls {len(down)} times, not once after each of its {len(plan)} rises")
    edges(time, data["clk1"], supply, "clk1", len(plan) + 1)
    starts = crossings(time, data["clk1"], CLOCK_START * supply, True)
    if len(starts) != len(plan) + 1:
        raise MeasureError(f"clk1 passes {CLOCK_START:.0%} of the supply {len(starts)} times rising, "
                           f"where the pattern needs {len(plan) + 1}")

    mismatches = checked = hiz_errors = hiz_checked = 0
    releases, notes = [], []
    for number, (read, rail) in enumerate(zip(reads, rails)):
        sample, following = up[number] + timing.sample, starts[number + 1]
        if sample >= down[number]:
            raise MeasureError(f"cycle {number + 1}: the sample at {sample:.3f} ns falls after clk2 falls")
        for port in PORTS:
            for bit in range(BITS):
                name = f"q{port}{bit}"
                level = float(np.interp(sample, time, data[name]))
                label = f"cycle {number + 1}, Q{port.upper()}[{bit}]"
                if read is None:
                    # A released bus has moved more than half the supply towards its bias rail
                    hiz_checked += 1
                    if abs(level - rail[port, bit] * supply) >= HALF * supply:
                        hiz_errors += 1
                        notes.append(f"{label} is still driven at {level:.3f} V against its bias to {rail[port, bit]}")
                    continue

                # Compare the data bit with the 90% and 10% levels
                value = read[port] >> bit & 1
                checked += 1
                if (value and level < VALID_HIGH * supply) or (not value and level > VALID_LOW * supply):
                    mismatches += 1
                    notes.append(f"{label} reads {level:.3f} V where {value} is expected")

                # The bus must follow its bias before the next clk1 rises
                release = released(time, data[name], level, rail[port, bit], supply, down[number], following)
                if release is None:
                    mismatches += 1
                    notes.append(f"{label} still drives its bus when the next clk1 rises")
                    releases.append((following - down[number], label))
                else:
                    releases.append((release, label))

    figures = {"mismatches": mismatches, "checked_bits": checked, "hiz_errors": hiz_errors,
               "hiz_checked": hiz_checked, "cycles": len(plan)}
    if releases:
        release = max(releases, key=lambda item: item[0])
        figures["bus_release_ns"] = release[0]
        notes.insert(0, f"{release[1]} sets bus_release_ns at {release[0]:.3f} ns")
    return figures, notes


def samples(data, plan, timing):
    """What each bus holds at each cycle's sample, as [(qa, qb)] of strings from bit 7 to bit 0.

    A bit is 1 above 90% of the supply and 0 below 10%. In a cycle whose buses must be released
    it is z where the bus has followed its bias past half the supply, and otherwise the level it
    is held at; any other level is x.
    """
    time = data[TIME] * 1e9
    supply = float(np.median(data[SUPPLY]))
    up, _ = edges(time, data["clk2"], supply, "clk2", len(plan))
    rails = bias(plan)
    found = []
    for number, cycle in enumerate(plan):
        sample = up[number] + timing.sample
        released = cycle.kind != "read"
        words = []
        for port in PORTS:
            bits = ""
            for bit in reversed(range(BITS)):
                level = float(np.interp(sample, time, data[f"q{port}{bit}"]))
                if released and abs(level - rails[number][port, bit] * supply) < HALF * supply:
                    bits += "z"
                elif level >= VALID_HIGH * supply:
                    bits += "1"
                elif level <= VALID_LOW * supply:
                    bits += "0"
                else:
                    bits += "x"
            words.append(bits)
        found.append(tuple(words))
    return found


def write_samples(path, run, corner, source, plan_path, found):
    """Write the samples of one run, with where they came from, for make check-verilog."""
    digest = hashlib.sha256(Path(plan_path).read_bytes()).hexdigest()
    lines = [f"run {run}", f"corner {corner}", f"folder {source}", f"pattern {plan_path} {digest}"]
    lines += [f"cycle {number} {qa} {qb}" for number, (qa, qb) in enumerate(found, start=1)]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def columns():
    return [TIME, SUPPLY, "clk1", "clk2", *(f"q{port}{bit}" for port in PORTS for bit in range(BITS))]


def measure(folder, run, path, keep=None):
    """The figures and notes of a run folder; with keep, also write its samples into that folder."""
    plan = cycles(path)
    data = wrdata.read(folder / f"{run}.dat", columns())
    figures, notes = judge(data, plan, TIMINGS[run])
    if keep is not None:
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not corner:
            raise MeasureError("SIGNOFF_CORNER is not set, so the samples can't be named")
        write_samples(Path(keep) / f"{run}-{corner}.txt", run, corner, folder, path, samples(data, plan, TIMINGS[run]))
        notes.append(f"wrote the samples to {Path(keep) / f'{run}-{corner}.txt'}")
    return figures, notes


def main(arguments):
    keep = None
    if len(arguments) == 4 and arguments[2] == "--samples":
        keep, arguments = arguments[3], arguments[:2]
    if len(arguments) != 2 or arguments[0] not in TIMINGS:
        print(f"usage: python -m rapidports.measure.pattern {{{','.join(TIMINGS)}}} PATTERN [--samples FOLDER]", file=sys.stderr)
        return 2
    run, path = arguments
    return wrdata.run(run, partial(measure, run=run, path=Path(path), keep=keep))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
