"""Liberty of rf_8x8 at each corner of static timing, from its characterisation"""

# make lib runs the characteriser (signoff/regfile_characterise.toml) and the access
# bench, both on the block extracted with wire resistance, at each corner, and then this
# script, which writes lib/rf_8x8__CORNER.lib from the template and lib/rf_8x8__CORNER.sdc
# with the late derates.

import argparse
import json
import math
import re
import sys
from pathlib import Path

import jinja2

from rapidports.views.characterise import BENCH_LOAD_PF, BENCH_SLEW_NS
from rapidports.views.digest import DigestError, views_digest

TEMPLATES = Path(__file__).resolve().parent / "templates"
CORNERS = ("tt", "ss_hot", "ff_cold")
PROCESS = {"tt": "tt", "ss_hot": "ss", "ff_cold": "ff"}

# Each derate is the ratio of the access bench's figure to the latest of the Liberty's
# values at the bench's point, raised by this share, rounded up to three decimals and at
# least 1. Both come from the rc block, but each run of signoff extracts it anew, and the
# figures of a later CI run move by about 1% with the extraction (doc/design_review.rst,
# Y4); the derate keeps them at or below the derated Liberty value.
DERATE_MARGIN = 0.02

# The derates, the access bench's figure that gives each and the tables it is held against
DERATES = (("rise", "read_rise50_ns", ("delay_rise",)), ("fall", "read_fall50_ns", ("delay_fall",)),
           ("disable", "bus_release_ns", ("disable_rise", "disable_fall")))

INPUT_BUSES = (("MD", "bus_8", 8), ("Y", "bus_8", 8), ("ADA", "bus_3", 3), ("ADB", "bus_3", 3))
INPUT_PINS = (("RFS", False), ("RFEN", False), ("RW", False), ("CLK1", True), ("CLK2", True))
OUTPUT_BUSES = ("QA", "QB")


class LibertyError(Exception):
    """A characterisation, bench log or view that is missing or garbled."""


def figures(path):
    """The name = value lines of a post script's log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: can't be read ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise LibertyError(f"{path}: {match.group(1)} is '{match.group(2)}', which is not a number") from None
    return found


def figure(found, name, path):
    if name not in found:
        raise LibertyError(f"{path}: prints no {name}")
    if not found[name] > 0:
        raise LibertyError(f"{path}: {name} is {found[name]}, where a positive time is expected")
    return found[name]


def derate(rc, table):
    """The late derate for the access bench's rc figure over the Liberty's value at its point."""
    return max(1.0, math.ceil(rc / table * (1 + DERATE_MARGIN) * 1000 - 1e-6) / 1000)


def bench_point(data, path):
    """(row, column) of the access bench's point in the characterisation's grid."""
    try:
        return data["slews_ns"].index(BENCH_SLEW_NS), data["loads_pf"].index(BENCH_LOAD_PF)
    except ValueError:
        raise LibertyError(f"{path}: the grid does not hold the access bench's clk2 transition of {BENCH_SLEW_NS} ns "
                           f"and load of {BENCH_LOAD_PF} pF") from None


def derates(rc_log, data, path):
    """({rise, fall, disable: derate}, [a line for each ratio]) of one corner from the access log and the tables."""
    rc = figures(rc_log)
    row, column = bench_point(data, path)
    found, parts = {}, []
    for key, name, tables in DERATES:
        late = figure(rc, name, rc_log)
        value = max(data["arcs"][bus][table][row][column] for bus in OUTPUT_BUSES for table in tables)
        found[key] = derate(late, value)
        parts.append(f"{name} {late:.3f}/{value:.3f} = {late / value:.4f}")
    return found, parts


def characterisation(path, corner):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise LibertyError(f"{path}: can't be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not JSON ({error})") from None
    if data.get("corner") != corner:
        raise LibertyError(f"{path}: holds corner {data.get('corner')}, where {corner} is expected")
    for key in ("slews_ns", "loads_pf", "arcs", "capacitance_pf", "leakage_na", "vdd", "temp", "cpu_s"):
        if key not in data:
            raise LibertyError(f"{path}: holds no {key}")
    pins = [f"{name}[{bit}]" for name, _, width in INPUT_BUSES for bit in range(width)] + [name for name, _ in INPUT_PINS]
    for pin in pins:
        value = data["capacitance_pf"].get(pin)
        if not isinstance(value, (int, float)) or value <= 0:
            raise LibertyError(f"{path}: the capacitance of {pin} is missing or not positive")
    for state in ("0", "1"):
        value = data["leakage_na"].get(state)
        if not isinstance(value, (int, float)) or value <= 0:
            raise LibertyError(f"{path}: the leakage with every bit at {state} is missing or not positive")
    shape = (len(data["slews_ns"]), len(data["loads_pf"]))
    for bus in OUTPUT_BUSES:
        for key in ("delay_rise", "delay_fall", "transition_rise", "transition_fall", "disable_rise", "disable_fall"):
            table = data["arcs"].get(bus, {}).get(key)
            if table is None or len(table) != shape[0] or any(len(row) != shape[1] for row in table):
                raise LibertyError(f"{path}: the table {key} of {bus} is missing or not {shape[0]} by {shape[1]}")
            if any(not isinstance(value, (int, float)) or value <= 0 for row in table for value in row):
                raise LibertyError(f"{path}: the table {key} of {bus} holds a value that is not a positive time")
    return data


def area(lef):
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise LibertyError(f"{lef}: can't be read ({error.strerror})") from None
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise LibertyError(f"{lef}: holds no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def number(value, decimals=4):
    return f"{value:.{decimals}f}".rstrip("0").rstrip(".") if value else "0"


def render(corner, data, late, note, run, derate_run, digest, cell_area, template=TEMPLATES / "rf_8x8.lib.j2"):
    capacitance = data["capacitance_pf"]

    def table(bus, key):
        return [[number(value) for value in row] for row in data["arcs"][bus][key]]

    input_buses = []
    for name, kind, width in INPUT_BUSES:
        pins = [{"name": f"{name}[{bit}]", "capacitance": number(capacitance[f"{name}[{bit}]"], 6)} for bit in range(width)]
        input_buses.append({"name": name, "type": kind, "pins": pins})
    input_pins = [{"name": name, "clock": clock, "capacitance": number(capacitance[name], 6)} for name, clock in INPUT_PINS]
    output_buses = [{
        "name": bus,
        "enable": {"cell_rise": table(bus, "delay_rise"), "rise_transition": table(bus, "transition_rise"),
                   "cell_fall": table(bus, "delay_fall"), "fall_transition": table(bus, "transition_fall")},
        "disable": {"cell_rise": table(bus, "disable_rise"), "rise_transition": table(bus, "transition_rise"),
                    "cell_fall": table(bus, "disable_fall"), "fall_transition": table(bus, "transition_fall")},
    } for bus in OUTPUT_BUSES]
    leakage_nw = max(data["leakage_na"].values()) * data["vdd"]
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True)
    return environment.from_string(Path(template).read_text()).render(
        name="rf_8x8", corner=corner, process=PROCESS[corner], vdd=number(data["vdd"]), temp=number(data["temp"]),
        run=run, cpu_s=data["cpu_s"], digest=digest, derates={key: f"{value:.3f}" for key, value in late.items()},
        derate_run=derate_run, derate_lines=note, derate_margin=f"{DERATE_MARGIN:.0%}", leakage_na=data["leakage_na"],
        slews_ns=[number(value) for value in data["slews_ns"]], loads_pf=[number(value) for value in data["loads_pf"]],
        area=number(cell_area), leakage_nw=number(leakage_nw),
        input_buses=input_buses, input_pins=input_pins, output_buses=output_buses)


def sdc(corner, late, run):
    rise, fall = max(late["rise"], late["disable"]), max(late["fall"], late["disable"])
    return "\n".join([
        f"# Late derates of rf_8x8 at {corner}, for static timing with lib/rf_8x8__{corner}.lib",
        "# Generated by rapidports.views.liberty (make lib), so run make lib instead of editing it.",
        f"# run: {run}",
        "# The Liberty and the access bench both come from the block extracted with wire",
        "# resistance, extracted anew in each run of signoff. The derates cover the spread between",
        f"# such runs: clk2 to a rising output {late['rise']:.3f}, to a falling output {late['fall']:.3f}",
        f"# and the release of the buses {late['disable']:.3f}. A cell-delay derate covers every arc of",
        "# an instance that ends in that edge, so each edge takes the larger of its delay's derate",
        "# and the release's.",
        "# Set rf_8x8_instances to the instances of rf_8x8 before sourcing this file.",
        f"set_timing_derate -late -rise -cell_delay {rise:.3f} [get_cells $rf_8x8_instances]",
        f"set_timing_derate -late -fall -cell_delay {fall:.3f} [get_cells $rf_8x8_instances]",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Liberty of rf_8x8 at each corner")
    parser.add_argument("--characterised", default="build/signoff/regfile_characterise.sim.characterise/spec/characterise/{corner}/liberty.json")
    parser.add_argument("--rc", default="build/signoff/regfile.sim.access/spec/access/{corner}/post.log")
    parser.add_argument("--lef", default="build/lef/rf_8x8.lef")
    parser.add_argument("--run", required=True, help="the run that made the characterisation, named in each header")
    parser.add_argument("--derate-run", required=True, help="the runs of the access bench that gave the derates")
    parser.add_argument("--out", type=Path, default=Path("lib"))
    arguments = parser.parse_args(argv)
    try:
        digest = views_digest()
        cell_area = area(arguments.lef)
        texts = {}
        for corner in CORNERS:
            path = arguments.characterised.format(corner=corner)
            data = characterisation(path, corner)
            late, note = derates(arguments.rc.format(corner=corner), data, path)
            texts[corner] = (render(corner, data, late, note, arguments.run, arguments.derate_run, digest, cell_area),
                             sdc(corner, late, arguments.run))
    except (LibertyError, DigestError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    for corner, (lib, constraints) in texts.items():
        (arguments.out / f"rf_8x8__{corner}.lib").write_text(lib)
        (arguments.out / f"rf_8x8__{corner}.sdc").write_text(constraints)
        print(f"liberty: wrote {arguments.out}/rf_8x8__{corner}.lib and .sdc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
