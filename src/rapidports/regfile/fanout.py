"""Gate fanout of a schematic netlist"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# A net may drive this many gates before it needs a buffer of its own
MAX_GATES = 5

MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
RAILS = ("VDD", "VSS")


class FanoutError(ValueError):
    pass


@dataclass
class Device:
    kind: str
    drain: str
    gate: str
    source: str


def _lines(text, path):
    """Logical lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FanoutError(f"{path}, line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read(path):
    """Subcircuits of a netlist as {name: (ports, [instance or device lines])}."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FanoutError(f"{path}: can't be read ({getattr(error, 'strerror', None) or error})") from None
    cells, current = {}, None
    for number, line in _lines(text, path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None or len(fields) < 2:
                raise FanoutError(f"{path}, line {number}: a .subckt inside another or without a name")
            current = fields[1]
            cells[current] = (fields[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise FanoutError(f"{path}, line {number}: .ends without .subckt")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise FanoutError(f"{path}, line {number}: an element outside every subcircuit")
        elif keyword[0] == "x":
            cells[current][1].append((number, fields))
        else:
            raise FanoutError(f"{path}, line {number}: element {fields[0]} is no transistor or subcircuit")
    if current is not None:
        raise FanoutError(f"{path}: subcircuit {current} has no .ends")
    if not cells:
        raise FanoutError(f"{path}: no subcircuit")
    return cells


def flatten(cells, top, path="netlist"):
    """The transistors of top with every subcircuit expanded, nets named from the top."""
    if top not in cells:
        raise FanoutError(f"{path}: no subcircuit {top}")
    devices = []

    def expand(name, nets, prefix, depth):
        if depth > 20:
            raise FanoutError(f"{path}: subcircuit {name} nests too deep")
        ports, elements = cells[name]
        for number, fields in elements:
            # keep the nodes, which end where the parameters begin
            nodes = [field for field in fields[1:] if "=" not in field]
            model = nodes[-1]
            local = lambda net: nets.get(net, net if net in RAILS else f"{prefix}{net}")
            if model in MODELS:
                if len(nodes) != 5:
                    raise FanoutError(f"{path}, line {number}: {fields[0]} has {len(nodes) - 1} nodes, not 4")
                drain, gate, source, _ = (local(node) for node in nodes[:4])
                devices.append(Device(MODELS[model], drain, gate, source))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(nodes) - 1 != len(inner_ports):
                    raise FanoutError(f"{path}, line {number}: {fields[0]} has {len(nodes) - 1} nodes for {len(inner_ports)} ports of {model}")
                mapping = {port: local(node) for port, node in zip(inner_ports, nodes[:-1])}
                expand(model, mapping, f"{prefix}{fields[0]}.", depth + 1)
            else:
                raise FanoutError(f"{path}, line {number}: {fields[0]} names {model}, which is neither a transistor nor a subcircuit here")

    ports = cells[top][0]
    expand(top, {port: port for port in ports}, "", 0)
    if not devices:
        raise FanoutError(f"{path}: {top} holds no transistor")
    return ports, devices


def gates(devices, net):
    """Logic gates on a net, taking each input as one nfet and one pfet."""
    return math.ceil(sum(device.gate == net for device in devices) / 2)


def inverter_driven(devices, net):
    """Whether the net is driven only by inverters, whose nfet and pfet share one input."""
    drivers = [device for device in devices if net in (device.drain, device.source) and device.gate != net]
    if not drivers:
        return False
    for device in drivers:
        rail = "VSS" if device.kind == "n" else "VDD"
        if {device.drain, device.source} != {net, rail}:
            return False
        partner = [other for other in drivers if other.kind != device.kind and other.gate == device.gate]
        if not partner:
            return False
    return True


def check(path, top, limit=MAX_GATES):
    """Nets that drive more than limit gates without a buffer, and the largest fanout found."""
    ports, devices = flatten(read(path), top, path)
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)} - set(RAILS)
    loads = {net: gates(devices, net) for net in nets}
    problems = []
    for net in sorted(nets):
        if loads[net] > limit and net not in ports and not inverter_driven(devices, net):
            problems.append(f"{net} drives {loads[net]} gates without a buffer")
    worst = max(sorted(nets), key=loads.get)
    return problems, worst, loads[worst], len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every net driving more than five gates has a buffer")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        problems, worst, load, count = check(arguments.netlist, arguments.cell)
    except FanoutError as error:
        print(f"fanout: {error}", file=sys.stderr)
        return 1
    print(f"fanout: {arguments.cell}: {count} transistors, largest fanout {load} gates on {worst}")
    for problem in problems:
        print(f"fanout: {arguments.cell}: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
