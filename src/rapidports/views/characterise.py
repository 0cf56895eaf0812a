"""Characterisation of rf_8x8 at one corner, for its Liberty"""

# signoff runs this as the command of the bench characterise in
# signoff/regfile_characterise.toml, once for each corner, on rf_8x8 extracted with wire
# resistance, the netlist of the block benches, so that every table describes the block
# as the chip has it. It writes its own decks into SIGNOFF_DIR, each including
# SIGNOFF_HEADER and SIGNOFF_NETLIST, runs each with ngspice on one thread, writes
# liberty.json there for rapidports.views.liberty and prints its figures at the access
# bench's point.
#
# Read arcs: two runs for each clk2 transition and output load of the tables, one for
# each pair of words 0 and 7, and each table takes the later of the two. Each run is the
# access bench's two evaluations with every bus loaded alike. Port A reads word 0 and port
# B word 7, and then the other way round, so that every one of the 16 outputs reads a 0
# and a 1 in each run. With 0x00 and 0xff each bus switches as one; with 0x55 and 0xaa,
# the access bench's words, neighbouring bits switch opposite ways, which slows some
# outputs at light loads. The other words store 0xff, as in the access bench. The stored
# words, the precharged read bitlines, the input latches and the buses are preloaded with
# .ic, and the solver's settings are the access bench's, so that at the bench's clk2
# transition and load a table gives the access bench's figures on the same netlist: steps
# of at most 250 ps, and a truncation-error tolerance (trtol=0.1) that shortens them
# across every edge.
# Pin capacitance: one run in which each input rises in turn with the block idle.
# Leakage: one run for each data state of the leakage bench, with both clocks and rfen low.

import json
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rapidports.measure import wrdata
from rapidports.measure.access import clock_edges, release
from rapidports.measure.decode import crossings
from rapidports.measure.wrdata import MeasureError

WORDS, BITS = 8, 8
PORTS = ("a", "b")

# Table grid: clk2 transition from 10% to 90% of VDD (ns) and output load (pF). The
# benches drive clk2 with a 0.125 ns ramp, 0.1 ns from 10% to 90%, into 50 fF.
SLEWS_NS = (0.05, 0.1, 0.4)
LOADS_PF = (0.01, 0.05, 0.15)
BENCH_SLEW_NS, BENCH_LOAD_PF = 0.1, 0.05

# Liberty's thresholds as fractions of VDD
HALF, LOW, HIGH = 0.5, 0.1, 0.9

# Timing of the read runs (ns), as in the access bench
RAMP_NS = 0.125
CLK2 = ((1.0, 5.0), (11.0, 15.0))
CLK1 = ((7.0, 10.0),)
CHANGE_NS = 6.0
STOP_NS = 17.0

# Solver of the read runs, as in the access bench: the longest time step and the print
# step (ps), and the options
MAX_STEP_PS, PRINT_STEP_PS = 250.0, 50.0
SOLVER = "option klu noopiter trtol=0.1"

# Words 0 and 7 in the two runs of each point, the other words, and the words that
# ports A and B read in the two evaluations
PATTERNS = ({0: 0x00, 7: 0xFF}, {0: 0x55, 7: 0xAA})
OTHER = 0xFF
READS = ({"a": 0, "b": 7}, {"a": 7, "b": 0})

# Inputs in the order of the block's ports; each rises in a window of its own
INPUTS = ([f"md{bit}" for bit in range(BITS)] + [f"y{bit}" for bit in range(BITS)]
          + ["rfs", "rfen", "rw", "ada0", "ada1", "ada2", "adb0", "adb1", "adb2", "clk1", "clk2"])
PIN_NAMES = ([f"MD[{bit}]" for bit in range(BITS)] + [f"Y[{bit}]" for bit in range(BITS)]
             + ["RFS", "RFEN", "RW", "ADA[0]", "ADA[1]", "ADA[2]", "ADB[0]", "ADB[1]", "ADB[2]", "CLK1", "CLK2"])
PIN_WINDOW_NS = 1.0
PIN_RAMP_NS = 0.1

# Leakage: the current is averaged over the last nanosecond of a 3 ns transient
LEAKAGE_STOP_NS, LEAKAGE_AVERAGE_NS = 3.0, 1.0

# ngspice runs at a time, each on one thread
JOBS = 3


def ns(time):
    text = f"{time:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "0" else f"{text}n"


def level(value):
    return "{vdd}" if value else "0"


def clock(name, pulses, ramp):
    points = [(0.0, "0")]
    for rise, fall in pulses:
        points += [(rise, "0"), (rise + ramp, "{vdd}"), (fall, "{vdd}"), (fall + ramp, "0")]
    return f"v{name} {name} 0 pwl(" + " ".join(f"{ns(time)} {value}" for time, value in points) + ")"


def word(index, stored=PATTERNS[0]):
    return stored.get(index, OTHER)


def instance(inputs):
    """The block's instance line with the named nets on its inputs, in port order."""
    outputs = [f"q{port}{bit}" for port in PORTS for bit in range(BITS)]
    return "xdut " + " ".join(inputs) + " " + " ".join(outputs) + " vdd vss rf_8x8"


def stored_nodes(value_of, latch):
    """The .ic terms of every stored word, read bitline and input latch."""
    nodes = []
    for bit in range(BITS):
        for index in range(WORDS):
            value = value_of(index) >> bit & 1
            nodes.append(f"v(xdut.xarray_xs{bit}_xw{index}_q)={level(value)} "
                         f"v(xdut.xarray_xs{bit}_xw{index}_qb)={level(not value)}")
        nodes.append(f"v(xdut.xarray_xs{bit}_rbla)={{vdd}} v(xdut.xarray_xs{bit}_rblb)={{vdd}}")
        nodes.append(f"v(xdut.xarray_xs{bit}_xwp_d)={level(latch)} v(xdut.xarray_xs{bit}_xwp_db)={level(not latch)}")
    return nodes


def ic_lines(nodes):
    return [".ic " + " ".join(nodes[start:start + 4]) for start in range(0, len(nodes), 4)]


def head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}", "vss vss 0 0"]


def read_deck(header, netlist, slew_ns, load_pf, stored=PATTERNS[0], max_step_ps=MAX_STEP_PS):
    """The two evaluations of the read arcs with clk2 at slew_ns, load_pf on every output and words 0 and 7 at stored.

    Time steps are at most max_step_ps.
    """
    first, second = READS
    ramp = slew_ns / (HIGH - LOW)
    title = f"Read arcs of rf_8x8, clk2 transition {slew_ns} ns, load {load_pf} pF, words 0x{stored[0]:02x} and 0x{stored[7]:02x}"
    lines = head(title, header, netlist)
    lines += [
        "vdata data 0 0",
        "vrfs rfs 0 0",
        "vrfen rfen 0 {vdd}",
        "vrw rw 0 0",
        clock("clk1", CLK1, RAMP_NS),
        clock("clk2", CLK2, ramp),
    ]
    for name in ("ada", "adb"):
        port = name[-1]
        for bit in range(3):
            before, after = level(first[port] >> bit & 1), level(second[port] >> bit & 1)
            lines.append(f"v{name}{bit} {name}{bit} 0 pwl(0 {before} {ns(CHANGE_NS)} {before} "
                         f"{ns(CHANGE_NS + RAMP_NS)} {after})")
    lines.append(instance(["data"] * (2 * BITS) + ["rfs", "rfen", "rw", "ada0", "ada1", "ada2",
                                                    "adb0", "adb1", "adb2", "clk1", "clk2"]))
    lines += [f"cq{port}{bit} q{port}{bit} 0 {load_pf}p" for port in PORTS for bit in range(BITS)]

    # stored words, and each bus at the opposite of its first read
    nodes = stored_nodes(lambda index: word(index, stored), 0)
    for port in PORTS:
        for bit in range(BITS):
            nodes.append(f"v(q{port}{bit})={level(not word(first[port], stored) >> bit & 1)}")
    lines += ic_lines(nodes)

    vectors, lets = ["supply", "clk2"], ["let supply = v(vdd)"]
    for port in PORTS:
        for bit in range(BITS):
            vectors += [f"q{port}{bit}", f"pg{port}{bit}", f"ng{port}{bit}"]
            lets += [f"let pg{port}{bit} = v(xdut.xarray_xs{bit}_xr{port}_pg)",
                     f"let ng{port}{bit} = v(xdut.xarray_xs{bit}_xr{port}_ng)"]
    lines += [
        ".control",
        SOLVER,
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran {min(PRINT_STEP_PS, max_step_ps):g}p {ns(STOP_NS)} 0 {max_step_ps:g}p",
        *lets,
        f"wrdata read.dat {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pins_deck(header, netlist):
    """Each input rises in its own window with the block idle."""
    lines = head("Input pin capacitance of rf_8x8", header, netlist)
    for index, name in enumerate(INPUTS):
        start = PIN_WINDOW_NS * (index + 1)
        lines.append(f"v{name} {name} 0 pwl(0 0 {ns(start)} 0 {ns(start + PIN_RAMP_NS)} {{vdd}})")
    lines.append(instance(INPUTS))
    lines += [f"cq{port}{bit} q{port}{bit} 0 50f" for port in PORTS for bit in range(BITS)]
    lines += ic_lines(stored_nodes(word, 0))
    stop = PIN_WINDOW_NS * (len(INPUTS) + 1)
    lines += [
        ".control",
        "option klu noopiter",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 10p {ns(stop)} 0 50p",
        "let supply = v(vdd)",
        *(f"let i{name} = -i(v{name})" for name in INPUTS),
        "wrdata pins.dat supply " + " ".join(f"i{name}" for name in INPUTS),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def leakage_deck(header, netlist, state):
    """The idle block with every word and the input latch at state, both clocks and rfen low."""
    lines = head(f"Leakage of rf_8x8 with every bit at {state}", header, netlist)
    lines.append("vzero zero 0 0")
    lines.append(instance(["zero"] * (len(INPUTS))))
    lines += [f"cq{port}{bit} q{port}{bit} 0 50f" for port in PORTS for bit in range(BITS)]
    lines += ic_lines(stored_nodes(lambda index: 0xFF if state else 0x00, state))
    lines += [
        ".control",
        "option klu noopiter",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 100p {ns(LEAKAGE_STOP_NS)}",
        "let supply = v(vdd)",
        "let current = -i(vdd)",
        "wrdata leakage.dat supply current",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Measurement

def first_crossing(time, values, level_v, rising, start, stop, what):
    found = crossings(time, values, level_v, rising)
    found = found[(found > start) & (found <= stop)]
    if not found.size:
        raise MeasureError(f"{what} does not pass {level_v:.3f} V between {start:.3f} and {stop:.3f} ns")
    return float(found[0])


def read_arcs(folder, stored=PATTERNS[0]):
    """{bus: {table: value}} of one read run with words 0 and 7 at stored: the latest of the eight bits of each bus."""
    names = ["supply", "clk2"] + [f"{kind}{port}{bit}" for port in PORTS for bit in range(BITS) for kind in ("q", "pg", "ng")]
    data = wrdata.read(folder / "read.dat", ["time"] + names)
    time = data["time"] * 1e9
    supply = float(np.median(data["supply"]))
    rising, falling = clock_edges(time, data["clk2"], supply, len(CLK2))
    arcs = {port: {key: [] for key in ("delay_rise", "delay_fall", "transition_rise", "transition_fall",
                                       "disable_rise", "disable_fall")} for port in PORTS}
    for evaluation, read in enumerate(READS):
        start, end = rising[evaluation], falling[evaluation]
        stop = rising[evaluation + 1] if evaluation + 1 < len(rising) else time[-1]
        for port in PORTS:
            for bit in range(BITS):
                value = word(read[port], stored) >> bit & 1
                output = data[f"q{port}{bit}"]
                what = f"Q{port.upper()}[{bit}] in evaluation {evaluation}"
                half = first_crossing(time, output, HALF * supply, bool(value), start, end, what)
                low = first_crossing(time, output, LOW * supply, bool(value), start, end, what)
                high = first_crossing(time, output, HIGH * supply, bool(value), start, end, what)
                edge = "rise" if value else "fall"
                arcs[port][f"delay_{edge}"].append(half - start)
                arcs[port][f"transition_{edge}"].append(abs(high - low))
                off = release(time, data[f"pg{port}{bit}"], data[f"ng{port}{bit}"], supply, end, stop)
                if off is None:
                    raise MeasureError(f"the output devices of {what} are still on at {stop:.3f} ns")
                # A bus that read 0 goes from 0 to high impedance: Liberty's rise of the disable arc
                arcs[port][f"disable_{'rise' if not value else 'fall'}"].append(off)
    for port in PORTS:
        for key, values in arcs[port].items():
            if len(values) != BITS:
                raise MeasureError(f"{key} of port {port} has {len(values)} of {BITS} bits")
            arcs[port][key] = max(values)
    return arcs


def pin_capacitance(folder):
    """{pin: pF}: the charge into each input over its window, over the supply."""
    data = wrdata.read(folder / "pins.dat", ["time", "supply"] + [f"i{name}" for name in INPUTS])
    time = data["time"] * 1e9
    supply = float(np.median(data["supply"]))
    found = {}
    for index, (name, pin) in enumerate(zip(INPUTS, PIN_NAMES)):
        start = PIN_WINDOW_NS * (index + 1)
        window = (time >= start) & (time <= start + PIN_WINDOW_NS)
        if np.count_nonzero(window) < 3:
            raise MeasureError(f"pins.dat holds fewer than three samples in the window of {pin}")
        charge_pc = np.trapezoid(data[f"i{name}"][window], time[window]) * 1e3  # mA ns is pC; A ns is nC
        found[pin] = charge_pc / supply
    return found


def leakage(folder):
    """The supply current (nA) averaged over the end of the run."""
    data = wrdata.read(folder / "leakage.dat", ["time", "supply", "current"])
    time = data["time"] * 1e9
    window = time >= time[-1] - LEAKAGE_AVERAGE_NS
    if np.count_nonzero(window) < 3:
        raise MeasureError("leakage.dat holds fewer than three samples in its last nanosecond")
    return float(np.trapezoid(data["current"][window], time[window]) / (time[window][-1] - time[window][0])) * 1e9


# Runs

def simulate(folder, deck):
    """Write the deck into folder and run it with ngspice on one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    lines = (folder / "run.log").read_text(errors="replace").lower().splitlines()
    if result.returncode != 0 or any(line.lstrip().startswith("error") for line in lines):
        raise MeasureError(f"ngspice failed in {folder} (exit {result.returncode}); see its run.log")
    return folder


def characterise(root, header, netlist):
    runs = {}
    for pattern, stored in enumerate(PATTERNS):
        for row, slew in enumerate(SLEWS_NS):
            for column, load in enumerate(LOADS_PF):
                runs[("read", pattern, row, column)] = (root / f"read_{row}_{column}_{pattern}",
                                                        read_deck(header, netlist, slew, load, stored))
    runs[("pins",)] = (root / "pins", pins_deck(header, netlist))
    for state in (0, 1):
        runs[("leakage", state)] = (root / f"leakage_{state}", leakage_deck(header, netlist, state))

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {key: pool.submit(simulate, folder, deck) for key, (folder, deck) in runs.items()}
        folders = {key: future.result() for key, future in futures.items()}

    tables = {port: {key: [[None] * len(LOADS_PF) for _ in SLEWS_NS]
                     for key in ("delay_rise", "delay_fall", "transition_rise", "transition_fall",
                                 "disable_rise", "disable_fall")} for port in PORTS}
    for row in range(len(SLEWS_NS)):
        for column in range(len(LOADS_PF)):
            found = [read_arcs(folders[("read", pattern, row, column)], stored) for pattern, stored in enumerate(PATTERNS)]
            for port in PORTS:
                for key in found[0][port]:
                    tables[port][key][row][column] = round(max(arcs[port][key] for arcs in found), 5)
    return {
        "slews_ns": list(SLEWS_NS),
        "loads_pf": list(LOADS_PF),
        "arcs": {f"Q{port.upper()}": tables[port] for port in PORTS},
        "capacitance_pf": {pin: round(value, 6) for pin, value in pin_capacitance(folders[("pins",)]).items()},
        "leakage_na": {str(state): round(leakage(folders[("leakage", state)]), 4) for state in (0, 1)},
    }


def environment():
    """(root, header, netlist, corner, vdd, temp) from the variables that signoff sets for a command bench.

    Raises MeasureError when one is missing or garbled.
    """
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the environment that signoff sets is missing or garbled ({error})") from None


def main():
    try:
        root, header, netlist, corner, vdd, temp = environment()
    except MeasureError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    try:
        result = characterise(root, header, netlist)
    except MeasureError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    result.update({"corner": corner, "vdd": vdd, "temp": temp, "cpu_s": round(used.ru_utime + used.ru_stime, 1)})
    (root / "liberty.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"characterise: wrote {root / 'liberty.json'} with {result['cpu_s']} s of ngspice CPU", file=sys.stderr)

    # Figures at the access bench's clk2 transition and load
    row, column = SLEWS_NS.index(BENCH_SLEW_NS), LOADS_PF.index(BENCH_LOAD_PF)
    for key in ("delay_rise", "delay_fall", "transition_rise", "transition_fall", "disable_rise", "disable_fall"):
        worst = max(result["arcs"][bus][key][row][column] for bus in result["arcs"])
        print(f"{key}_ns = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
