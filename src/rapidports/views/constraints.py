"""Setup and hold of rf_8x8 at one corner"""

import json
import resource
import subprocess
import sys
import threading
from typing import NamedTuple

import numpy as np

from rapidports.measure import wrdata
from rapidports.measure.decode import crossings
from rapidports.measure.wrdata import MeasureError
from rapidports.views.characterise import environment, head, ic_lines, instance, level

WORDS, BITS, ADDRESS_BITS = 8, 8, 3
PORTS = ("a", "b")
HALF, LOW, HIGH = 0.5, 0.1, 0.9

# Grid point of the Liberty, with clock and data transitions of 0.1 ns from 10% to 90%
# and 50 fF on every output
TRANSITION_NS = 0.1
RAMP_NS = TRANSITION_NS / (HIGH - LOW)
LOAD_PF = 0.05

# Bisection steps after the two ends, and ngspice runs at a time, each on one thread
STEPS = 7
JOBS = 4

# A read is sampled this long after clk2 rises, as in the pattern bench
SAMPLE_NS = 3.0

# Stored words, where word 0 and word 7 differ in every bit and the others store ones
LOW_WORD, HIGH_WORD = 0, 7
STORED = {LOW_WORD: 0x00, HIGH_WORD: 0xFF}
OTHER = 0xFF

# Written value and its complement, so that every bit flips both ways across the byte
WRITTEN, FORMER = 0x55, 0xAA

INPUTS = ([f"md{bit}" for bit in range(BITS)] + [f"y{bit}" for bit in range(BITS)]
          + ["rfs", "rfen", "rw"] + [f"ada{bit}" for bit in range(ADDRESS_BITS)]
          + [f"adb{bit}" for bit in range(ADDRESS_BITS)] + ["clk1", "clk2"])


class Timing(NamedTuple):
    clk1: tuple           # (rise, fall) at 50% in ns, or ()
    clk2: tuple
    stop: float


# Clock timelines (ns at 50%)
# Setup runs leave 2.5 ns before clk2 for the earliest input edge, hold runs start clk2
# at once, and data runs write in the clk2 after the clk1 under test.
SETUP_RUN = Timing((), (3.0, 7.0), 6.5)
SETUP_WRITE_RUN = Timing((), (3.0, 7.0), 9.0)
HOLD_READ_RUN = Timing((), (1.0, 5.0), 5.75)
HOLD_WRITE_RUN = Timing((), (1.0, 5.0), 8.5)
DATA_RUN = Timing((0.5, 3.5), (4.5, 8.5), 9.0)


class Search(NamedTuple):
    pin: str              # Liberty pin
    kind: str             # setup or hold
    clock: str            # clk1 or clk2
    moves: dict           # net: (level before, level after)
    bracket: tuple        # (low, high) in ns, low must fail and high pass


class Check(NamedTuple):
    search: str
    what: str             # bus or word
    where: str            # bus port or word index
    value: int            # the byte expected
    when: str             # sample, clk2_fall or end


class Case(NamedTuple):
    name: str
    about: str
    timing: Timing
    inputs: dict          # net: constant level
    searches: dict        # name: Search
    checks: tuple
    words: dict           # index: stored byte, others OTHER
    latch: int
    buses: dict           # port: preset byte


def address(name, word):
    return {f"{name}{bit}": word >> bit & 1 for bit in range(ADDRESS_BITS)}


def moving(name, before, after):
    return {f"{name}{bit}": (before >> bit & 1, after >> bit & 1) for bit in range(ADDRESS_BITS)}


def bus_of(name, byte):
    return {f"{name}{bit}": byte >> bit & 1 for bit in range(BITS)}


def bytes_moving(name, before, after):
    return {f"{name}{bit}": (before >> bit & 1, after >> bit & 1) for bit in range(BITS)}


def control(rfen, rw, rfs=0):
    return {"rfen": rfen, "rw": rw, "rfs": rfs}


def idle_data():
    return {**bus_of("md", 0), **bus_of("y", 0)}


def cases():
    setup_read, setup_write = (-2.5, 2.5), (-4.5, 2.5)
    hold_read, hold_write = (-3.0, 0.5), (-2.0, 2.0)
    data_setup, data_hold = (-1.5, 2.5), (-2.5, 1.5)
    low, high = STORED[LOW_WORD], STORED[HIGH_WORD]
    found = []

    # Address setup of a read, each port turning every bit of its bus over
    # The two ports move in opposite directions in one run, and the other run swaps them.
    for name, first, second in (("up", LOW_WORD, HIGH_WORD), ("down", HIGH_WORD, LOW_WORD)):
        a, b = f"ada_setup_{first}_to_{second}", f"adb_setup_{second}_to_{first}"
        found.append(Case(
            f"address_setup_{name}", f"read, port A from word {first} to {second} and port B back",
            SETUP_RUN, {**idle_data(), **control(1, 0)},
            {a: Search("ADA", "setup", "clk2", moving("ada", first, second), setup_read),
             b: Search("ADB", "setup", "clk2", moving("adb", second, first), setup_read)},
            (Check(a, "bus", "a", STORED[second], "sample"), Check(b, "bus", "b", STORED[first], "sample")),
            STORED, 0, {"a": ~STORED[second] & 0xFF, "b": ~STORED[first] & 0xFF}))

    # Address setup of a write, which keeps the word left behind and writes the new one
    words = {LOW_WORD: FORMER, HIGH_WORD: FORMER}
    found.append(Case(
        "address_setup_write", f"write of {WRITTEN:#04x}, port A from word {HIGH_WORD} to {LOW_WORD}",
        SETUP_WRITE_RUN, {**idle_data(), **control(1, 1), **address("adb", 0)},
        {"ada_setup_write": Search("ADA", "setup", "clk2", moving("ada", HIGH_WORD, LOW_WORD), setup_read)},
        (Check("ada_setup_write", "word", HIGH_WORD, FORMER, "end"),
         Check("ada_setup_write", "word", LOW_WORD, WRITTEN, "end")),
        words, WRITTEN, {}))

    # Address hold of a read
    # Only a move to a word of ones can disturb a bus, because it discharges a bitline
    # that no precharge restores before the bus is taken.
    found.append(Case(
        "address_hold_read", f"read of word {LOW_WORD}, both ports moving to word {HIGH_WORD}",
        HOLD_READ_RUN, {**idle_data(), **control(1, 0)},
        {"ada_hold_read": Search("ADA", "hold", "clk2", moving("ada", LOW_WORD, HIGH_WORD), hold_read),
         "adb_hold_read": Search("ADB", "hold", "clk2", moving("adb", LOW_WORD, HIGH_WORD), hold_read)},
        (Check("ada_hold_read", "bus", "a", low, "clk2_fall"), Check("adb_hold_read", "bus", "b", low, "clk2_fall")),
        STORED, 0, {"a": ~low & 0xFF, "b": ~low & 0xFF}))

    # Address hold of a write, where the next word's wordline must leave that word alone
    words = {LOW_WORD: FORMER, HIGH_WORD: FORMER}
    found.append(Case(
        "address_hold_write", f"write of {WRITTEN:#04x} into word {LOW_WORD}, port A moving to word {HIGH_WORD}",
        HOLD_WRITE_RUN, {**idle_data(), **control(1, 1), **address("adb", 0)},
        {"ada_hold_write": Search("ADA", "hold", "clk2", moving("ada", LOW_WORD, HIGH_WORD), hold_write)},
        (Check("ada_hold_write", "word", HIGH_WORD, FORMER, "end"),),
        words, WRITTEN, {}))

    # Enable setup of a read, a write and a disabled write
    found.append(Case(
        "rfen_setup_read", f"read of word {HIGH_WORD} on port A and word {LOW_WORD} on port B",
        SETUP_RUN, {**idle_data(), "rw": 0, "rfs": 0, **address("ada", HIGH_WORD), **address("adb", LOW_WORD)},
        {"rfen_setup_read": Search("RFEN", "setup", "clk2", {"rfen": (0, 1)}, setup_read)},
        (Check("rfen_setup_read", "bus", "a", high, "sample"), Check("rfen_setup_read", "bus", "b", low, "sample")),
        STORED, 0, {"a": ~high & 0xFF, "b": ~low & 0xFF}))
    found.append(Case(
        "rfen_setup_write", f"write of {WRITTEN:#04x} into word {LOW_WORD}",
        SETUP_WRITE_RUN, {**idle_data(), "rw": 1, "rfs": 0, **address("ada", LOW_WORD), **address("adb", 0)},
        {"rfen_setup_write": Search("RFEN", "setup", "clk2", {"rfen": (0, 1)}, setup_write)},
        (Check("rfen_setup_write", "word", LOW_WORD, WRITTEN, "end"),),
        {LOW_WORD: FORMER}, WRITTEN, {}))
    found.append(Case(
        "rfen_setup_idle", f"no write of {WRITTEN:#04x} into word {LOW_WORD} once rfen falls",
        SETUP_WRITE_RUN, {**idle_data(), "rw": 1, "rfs": 0, **address("ada", LOW_WORD), **address("adb", 0)},
        {"rfen_setup_idle": Search("RFEN", "setup", "clk2", {"rfen": (1, 0)}, setup_read)},
        (Check("rfen_setup_idle", "word", LOW_WORD, FORMER, "end"),),
        {LOW_WORD: FORMER}, WRITTEN, {}))

    # Read-write setup
    # From a write to a read, a late rw would write the latch's word, the complement of
    # word 7, into word 7 while port A reads it.
    found.append(Case(
        "rw_setup_read", f"read of word {HIGH_WORD} on port A and word {LOW_WORD} on port B after a write",
        SETUP_RUN, {**idle_data(), "rfen": 1, "rfs": 0, **address("ada", HIGH_WORD), **address("adb", LOW_WORD)},
        {"rw_setup_read": Search("RW", "setup", "clk2", {"rw": (1, 0)}, setup_read)},
        (Check("rw_setup_read", "bus", "a", high, "sample"), Check("rw_setup_read", "bus", "b", low, "sample"),
         Check("rw_setup_read", "word", HIGH_WORD, high, "end")),
        STORED, ~high & 0xFF, {"a": ~high & 0xFF, "b": ~low & 0xFF}))
    found.append(Case(
        "rw_setup_write", f"write of {WRITTEN:#04x} into word {LOW_WORD} after a read",
        SETUP_WRITE_RUN, {**idle_data(), "rfen": 1, "rfs": 0, **address("ada", LOW_WORD), **address("adb", 0)},
        {"rw_setup_write": Search("RW", "setup", "clk2", {"rw": (0, 1)}, setup_write)},
        (Check("rw_setup_write", "word", LOW_WORD, WRITTEN, "end"),),
        {LOW_WORD: FORMER}, WRITTEN, {}))

    # Enable and read-write hold, where a change to a write after clk2 falls writes nothing
    for name, inputs, moves in (("rfen_hold", {"rw": 1}, {"rfen": (0, 1)}), ("rw_hold", {"rfen": 1}, {"rw": (0, 1)})):
        found.append(Case(
            name, f"no write of {WRITTEN:#04x} into word {LOW_WORD} after clk2 falls",
            HOLD_WRITE_RUN, {**idle_data(), "rfs": 0, **inputs, **address("ada", LOW_WORD), **address("adb", 0)},
            {name: Search(name.split("_")[0].upper(), "hold", "clk2", moves, hold_write)},
            (Check(name, "word", LOW_WORD, FORMER, "end"),),
            {LOW_WORD: FORMER}, WRITTEN, {}))

    # Data and input select against clk1 falling, written in the next clk2
    # Each latch starts at the complement of the word, so it must take the new value.
    written = {**address("ada", LOW_WORD), **address("adb", 0), "rfen": 1, "rw": 1}
    for port, other, select in (("md", "y", 1), ("y", "md", 0)):
        for kind, bracket, moves in (("setup", data_setup, bytes_moving(port, FORMER, WRITTEN)),
                                     ("hold", data_hold, bytes_moving(port, WRITTEN, FORMER))):
            name = f"{port}_{kind}"
            found.append(Case(
                name, f"write of {WRITTEN:#04x} into word {LOW_WORD} from {port}",
                DATA_RUN, {**written, **bus_of(other, FORMER), "rfs": select},
                {name: Search(port.upper(), kind, "clk1", moves, bracket)},
                (Check(name, "word", LOW_WORD, WRITTEN, "end"),),
                {LOW_WORD: FORMER}, FORMER, {}))
    for kind, bracket, moves in (("setup", data_setup, {"rfs": (0, 1)}), ("hold", data_hold, {"rfs": (1, 0)})):
        name = f"rfs_{kind}"
        found.append(Case(
            name, f"write of {WRITTEN:#04x} into word {LOW_WORD} from md, with y at {FORMER:#04x}",
            DATA_RUN, {**written, **bus_of("md", WRITTEN), **bus_of("y", FORMER)},
            {name: Search("RFS", kind, "clk1", moves, bracket)},
            (Check(name, "word", LOW_WORD, WRITTEN, "end"),),
            {LOW_WORD: FORMER}, FORMER, {}))
    return found


# Decks

def ns(time):
    text = f"{time:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("0", "-0") else f"{text}n"


def source(name, points):
    return f"v{name} {name} 0 pwl(" + " ".join(f"{ns(time)} {level(value)}" for time, value in points) + ")"


def step_points(before, after, at):
    """A move whose 50% point is at the given time."""
    return [(0.0, before), (at - RAMP_NS / 2, before), (at + RAMP_NS / 2, after)]


def pulse_points(rise, fall):
    return [(0.0, 0), (rise - RAMP_NS / 2, 0), (rise + RAMP_NS / 2, 1), (fall - RAMP_NS / 2, 1), (fall + RAMP_NS / 2, 0)]


def reference(search, timing):
    """The clock edge (ns at 50%) that a search is timed against.

    Address, rfen and rw set up to clk2 rising and hold from clk2 falling, md, y and rfs
    both against clk1 falling. Each value runs from the input at 50% to the clock at 50%
    or back, so that a larger value is always the safer one.
    """
    if search.clock == "clk1":
        return timing.clk1[1]
    return timing.clk2[0] if search.kind == "setup" else timing.clk2[1]


def edge_time(search, timing, value):
    """The 50% point of the moving inputs for a setup or hold of value ns."""
    return reference(search, timing) + (-value if search.kind == "setup" else value)


def stored_value(case, index):
    return case.words.get(index, OTHER)


def word_nodes(case):
    """The .ic terms of every stored word, read bitline, input latch and preset bus."""
    nodes = []
    for bit in range(BITS):
        for index in range(WORDS):
            value = stored_value(case, index) >> bit & 1
            nodes.append(f"v(xdut.xarray_xs{bit}_xw{index}_q)={level(value)} "
                         f"v(xdut.xarray_xs{bit}_xw{index}_qb)={level(not value)}")
        nodes.append(f"v(xdut.xarray_xs{bit}_rbla)={{vdd}} v(xdut.xarray_xs{bit}_rblb)={{vdd}}")
        latch = case.latch >> bit & 1
        nodes.append(f"v(xdut.xarray_xs{bit}_xwp_d)={level(latch)} v(xdut.xarray_xs{bit}_xwp_db)={level(not latch)}")
    for port, byte in case.buses.items():
        nodes += [f"v(q{port}{bit})={level(byte >> bit & 1)}" for bit in range(BITS)]
    return nodes


def probes(case):
    """The vectors that the judge reads, and the decoder nets of the address runs."""
    names, lets = ["supply", "clk1", "clk2"], ["let supply = v(vdd)"]
    if any(check.what == "bus" for check in case.checks):
        names += [f"q{port}{bit}" for port in PORTS for bit in range(BITS)]
    for index in sorted({check.where for check in case.checks if check.what == "word"}):
        for bit in range(BITS):
            names.append(f"w{index}q{bit}")
            lets.append(f"let w{index}q{bit} = v(xdut.xarray_xs{bit}_xw{index}_q)")
    if case.name.startswith("address_"):
        for index in (LOW_WORD, HIGH_WORD):
            for port in PORTS:
                names += [f"s{port}{index}", f"g{port}{index}", f"rwl{port}{index}"]
                lets += [f"let s{port}{index} = v(xdut.xdec_s{port}{index})",
                         f"let g{port}{index} = v(xdut.xdec_g{port}{index})",
                         f'let rwl{port}{index} = v("xdut.rwl{port}[{index}]")']
            names += [f"gw{index}", f"wwl{index}"]
            lets += [f"let gw{index} = v(xdut.xdec_gw{index})", f'let wwl{index} = v("xdut.wwl[{index}]")']
        names += ["ada0", "adb0"]
    return names, lets


def deck(case, header, netlist):
    """The netlist of a case, with its moving inputs at the upper ends of their brackets."""
    timing = case.timing
    lines = head(f"Setup and hold of rf_8x8: {case.name}, {case.about}", header, netlist)

    # Place the clocks, the moving inputs and the steady ones
    points = {"clk1": pulse_points(*timing.clk1) if timing.clk1 else [(0.0, 0)],
              "clk2": pulse_points(*timing.clk2) if timing.clk2 else [(0.0, 0)]}
    for name, search in case.searches.items():
        at = edge_time(search, timing, search.bracket[1])
        for net, (before, after) in search.moves.items():
            points[net] = step_points(before, after, at)
    for net in INPUTS:
        if net in points:
            lines.append(source(net, points[net]))
        elif net in case.inputs:
            lines.append(f"v{net} {net} 0 {level(case.inputs[net])}")
        else:
            raise ValueError(f"case {case.name} drives no level on {net}")
    lines.append(instance(INPUTS))
    lines += [f"cq{port}{bit} q{port}{bit} 0 {LOAD_PF}p" for port in PORTS for bit in range(BITS)]

    # Preload the words, bitlines, latches and buses
    lines += ic_lines(word_nodes(case))

    # Set the solver as the characteriser's read runs do
    lines += [
        ".control",
        "option klu noopiter trtol=1",
        "set wr_vecnames",
        "set wr_singlescale",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def commands(case, values, vdd, output):
    """The ngspice commands of one run with each search at the value given (ns)."""
    found = []
    for name, search in case.searches.items():
        at = edge_time(search, case.timing, values[name])
        for net, (before, after) in search.moves.items():
            points = step_points(before * vdd, after * vdd, at)
            found.append(f"alter @v{net}[pwl] = [ " + " ".join(f"{time:.6f}e-9 {volts:g}" for time, volts in points) + " ]")
    names, lets = probes(case)
    found += [f"tran 50p {ns(case.timing.stop)} 0 250p", *lets, f"wrdata {output} {' '.join(names)}", "destroy all"]
    return found


# Judging of a run

def columns(case):
    return ["time"] + probes(case)[0]


def in_ns(data):
    time = data["time"] * 1e9
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time column runs backwards")
    return time


def edge(time, values, supply, name, rising):
    found = crossings(time, values, HALF * supply, rising)
    if len(found) != 1:
        raise MeasureError(f"{name} {'rises' if rising else 'falls'} {len(found)} times, where the run holds one such edge")
    return float(found[0])


def wrong_bits(values, byte, supply):
    """The bits whose level does not read as the byte: [(bit, volts)]."""
    wrong = []
    for bit, volts in enumerate(values):
        if (byte >> bit & 1 and volts < HIGH * supply) or (not byte >> bit & 1 and volts > LOW * supply):
            wrong.append((bit, volts))
    return wrong


def judge(case, data):
    """{search: (passed, note)} of one run, from its columns in seconds and volts."""
    time = in_ns(data)
    supply = float(np.median(data["supply"]))
    if not supply > 0:
        raise MeasureError(f"the supply is {supply:.3f} V")
    times = {"end": float(time[-1])}
    if any(check.when == "sample" for check in case.checks):
        times["sample"] = edge(time, data["clk2"], supply, "clk2", True) + SAMPLE_NS
    if any(check.when == "clk2_fall" for check in case.checks):
        times["clk2_fall"] = edge(time, data["clk2"], supply, "clk2", False)
    for when, at in times.items():
        if not time[0] <= at <= time[-1]:
            raise MeasureError(f"the run ends at {time[-1]:.3f} ns, before its {when} at {at:.3f} ns")

    verdicts = {name: (True, "") for name in case.searches}
    for check in case.checks:
        if check.what == "bus":
            names, label = [f"q{check.where}{bit}" for bit in range(BITS)], f"Q{check.where.upper()}"
        else:
            names, label = [f"w{check.where}q{bit}" for bit in range(BITS)], f"word {check.where}"
        values = [float(np.interp(times[check.when], time, data[name])) for name in names]
        wrong = wrong_bits(values, check.value, supply)
        if wrong and verdicts[check.search][0]:
            bit, volts = wrong[0]
            verdicts[check.search] = (False, f"{label}[{bit}] is at {volts:.3f} V at the {check.when.replace('_', ' ')} "
                                             f"({times[check.when]:.3f} ns), where {check.value:#04x} is expected"
                                             + (f", and {len(wrong) - 1} more bits" if len(wrong) > 1 else ""))
    return verdicts


def measure(case, path):
    return judge(case, wrdata.read(path, columns(case)))


# Bisection

def bisect(case, run, steps=STEPS, report=None):
    """{search: result} of a case, from run(values, label) -> {search: (passed, note)}.

    The ends of every bracket are run first, the upper end of each search must pass and
    the lower end fail. A search whose end does not is undecided and stays at its upper
    end while the others of its case go on. A run that raises fails every search left.
    Bisection assumes one boundary in the bracket, so a window of failure between two
    passing values would go unseen; every step is kept for review.
    """
    report = report or (lambda text: None)
    results = undecided(case)
    bounds = {name: list(search.bracket) for name, search in case.searches.items()}
    alive = set(case.searches)

    def record(values, label):
        try:
            verdicts = run(values, label)
        except MeasureError as error:
            for name in alive:
                results[name]["error"] = f"{label}: {error}"
            report(f"{case.name} {label}: {error}")
            alive.clear()
            return None
        for name in sorted(alive):
            passed, note = verdicts[name]
            results[name]["steps"].append({"label": label, "value_ns": values[name], "passed": bool(passed), "note": note})
            report(f"{name} {label}: {values[name]:+.4f} ns {'passes' if passed else 'fails'}"
                   + (f" ({note})" if note else ""))
        return verdicts

    # Check both ends of every bracket
    for label, index, expected in (("upper", 1, True), ("lower", 0, False)):
        values = {name: search.bracket[index] if name in alive else search.bracket[1]
                  for name, search in case.searches.items()}
        verdicts = record(values, label)
        if verdicts is None:
            return results
        for name in sorted(alive):
            if bool(verdicts[name][0]) != expected:
                results[name]["error"] = (f"the {label} end of the bracket, {values[name]:+.4f} ns, "
                                          f"{'fails' if expected else 'passes'}: {verdicts[name][1] or 'no error'}")
                alive.discard(name)

    # Halve each bracket in turn
    for number in range(1, steps + 1):
        if not alive:
            break
        values = {name: sum(bounds[name]) / 2 if name in alive else search.bracket[1]
                  for name, search in case.searches.items()}
        verdicts = record(values, f"step{number}")
        if verdicts is None:
            return results
        for name in alive:
            bounds[name][1 if verdicts[name][0] else 0] = values[name]

    for name in alive:
        results[name].update({"decided": True, "value_ns": bounds[name][1], "pass_ns": bounds[name][1],
                              "fail_ns": bounds[name][0], "resolution_ns": bounds[name][1] - bounds[name][0]})
    return results


# Runs

class Session:
    """One ngspice on one thread, fed a case's runs through a pipe.

    Expanding the netlist with the kit's models takes longer than a short run, so each
    case reads it once and alters its moving sources before each transient.
    """

    def __init__(self, folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        self.folder, self.count = folder, 0
        self.log = open(folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send([])

    def send(self, lines):
        """Send commands and return ngspice's answer, failing on any error it reports."""
        self.count += 1
        marker = f"@@constraints {self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise MeasureError(f"ngspice in {self.folder} has ended; see its run.log") from None
        answer = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            answer.append(line)
        else:
            raise MeasureError(f"ngspice in {self.folder} ended (exit {self.process.wait()}); see its run.log")
        self.log.flush()
        for line in answer:
            text = line.lower()
            if text.lstrip().startswith("error") or "aborted" in text or "too small" in text:
                raise MeasureError(f"ngspice in {self.folder}: {line.strip()}")
        return answer

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        for line in self.process.stdout:
            self.log.write(line)
        self.process.wait()
        self.log.close()


def search_case(case, root, header, netlist, vdd, gate, report):
    """Bisect a case in an ngspice of its own, once a place among the jobs is free."""
    with gate:
        folder = root / case.name
        session = None
        try:
            session = Session(folder, deck(case, header, netlist))

            def run(values, label):
                output = folder / f"{label}.dat"
                output.unlink(missing_ok=True)
                session.send(commands(case, values, vdd, output.name))
                return measure(case, output)
            return bisect(case, run, report=report)
        except MeasureError as error:
            report(f"{case.name}: {error}")
            return undecided(case, str(error))
        finally:
            if session:
                session.close()


def undecided(case, reason=None):
    """The results of a case's searches before any step, with the reason where it failed."""
    results = {name: {"pin": search.pin, "kind": search.kind, "clock": search.clock, "case": case.name,
                      "bracket_ns": list(search.bracket), "steps": [], "decided": False}
               for name, search in case.searches.items()}
    if reason:
        for result in results.values():
            result["error"] = reason
    return results


def summary(results):
    """{kind: {pin: ns}}, the largest value of each pin's searches, None where one is undecided."""
    found = {"setup": {}, "hold": {}}
    for result in results.values():
        table = found[result["kind"]]
        pin = result["pin"]
        if not result["decided"]:
            table[pin] = None
        elif table.get(pin, 0.0) is not None:
            table[pin] = max(result["value_ns"], table.get(pin, result["value_ns"]))
    return found


def constraints(root, header, netlist, vdd, jobs=JOBS, report=None):
    report = report or (lambda text: print(f"constraints: {text}", file=sys.stderr, flush=True))
    gate = threading.Semaphore(jobs)
    found, threads = {}, []
    lock = threading.Lock()

    def work(case):
        try:
            results = search_case(case, root, header, netlist, vdd, gate, report)
        except Exception as error:
            results = undecided(case, f"{type(error).__name__}: {error}")
        with lock:
            found.update(results)

    for case in cases():
        thread = threading.Thread(target=work, args=(case,), name=case.name)
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()
    order = [name for case in cases() for name in case.searches]
    return {name: found[name] for name in order}


def main():
    try:
        root, header, netlist, corner, vdd, temp = environment()
    except MeasureError as error:
        print(f"constraints: {error}", file=sys.stderr)
        return 1

    results = constraints(root, header, netlist, vdd)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = summary(results)
    document = {"corner": corner, "vdd": vdd, "temp": temp, "transition_ns": TRANSITION_NS, "load_pf": LOAD_PF,
                "steps": STEPS, "cpu_s": round(used.ru_utime + used.ru_stime, 1),
                "setup_ns": values["setup"], "hold_ns": values["hold"], "searches": results}
    (root / "constraints.json").write_text(json.dumps(document, indent=1) + "\n")
    print(f"constraints: wrote {root / 'constraints.json'} with {document['cpu_s']} s of ngspice CPU", file=sys.stderr)

    # Print every value decided, and fail on any search left undecided
    left = [name for name, result in results.items() if not result["decided"]]
    for kind in ("setup", "hold"):
        for pin, value in values[kind].items():
            if value is not None:
                print(f"{pin.lower()}_{kind}_ns = {value:.4f}")
    for name in left:
        print(f"constraints: {name} is undecided: {results[name].get('error', 'no reason recorded')}", file=sys.stderr)
    return 1 if left else 0


if __name__ == "__main__":
    sys.exit(main())
