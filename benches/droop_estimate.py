"""Read bitline droop estimate"""

# Prints an estimate for comparison with one droop run and is no check, so nothing
# here passes or fails. Signoff writes no waveform, so add a wrdata line for
# v(xdut.rbla), v(xdut.rblb) and v(xdut.xw0_stack_a) to waves.dat in a copy of the
# run folder and rerun it there. Without waves.dat the other bitline is taken to
# fall the whole supply and the stack node is left out.
#   python3 benches/droop_estimate.py COPY_OF_RUN_FOLDER

import argparse
import re
from pathlib import Path

import numpy as np

EPSILON_OX = 3.9 * 8.854e-12
MODELS = {"sky130_fd_pr__nfet_01v8": "nshort_model", "sky130_fd_pr__pfet_01v8": "pshort_model"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# Off current of one 0.84/0.15 nfet
# This is n84_na of benches/off_current.sp at ff 1.98 V 125 C, with the drain across
# the whole supply, so it holds only at that corner.
OFF_CURRENT = 0.161e-9
OFF_CORNER = ("ff", 1.98, 125.0)


def statements(path):
    """SPICE statements of a file, with continuation lines joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        line = re.split(r"\s[;$]", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def assignments(text):
    return dict(re.findall(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|[^\s{}]+)", text))


class Parameters:
    """Deck and kit parameters, evaluated when first used."""

    def __init__(self):
        self.text, self.values = {}, {}

    def read(self, path):
        for statement in statements(path):
            if statement.lower().startswith(".param"):
                self.text.update(assignments(statement[6:]))

    def value(self, expression):
        expression = expression.strip("{}' ")
        names = {name: self.get(name) for name in re.findall(r"(?<![\w.])[A-Za-z_]\w*", expression)}
        return float(eval(expression, {"__builtins__": {}}, names))

    def get(self, name):
        if name not in self.values:
            self.values[name] = self.value(self.text[name])
        return self.values[name]


def number(token, parameters=None):
    if token.startswith("{"):
        return parameters.value(token)
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?[a-z]*", token.lower())
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


class Card:
    """One bin of a kit model, its values evaluated when first used."""

    def __init__(self, text, parameters):
        self.text, self.parameters = text, parameters

    def get(self, key, default=0.0):
        if key not in self.text:
            return default
        return self.parameters.value(self.text[key])


def read_bins(path, parameters):
    bins = {}
    for statement in statements(path):
        match = re.match(r"\.model\s+(\w+)\.\d+\s+\w+\s+(.*)", statement, re.I)
        if match and match.group(1) in MODELS.values():
            bins.setdefault(match.group(1), []).append(Card(assignments(match.group(2)), parameters))
    return bins


def pick(bins, device):
    # Pick the bin as ngspice does, with a small tolerance on its edges
    length, width = device["l"] * 1e-6, device["w"] * 1e-6
    for card in bins[MODELS[device["model"]]]:
        low_l, high_l, low_w, high_w = (card.get(key) * (1 - 1e-9) for key in ("lmin", "lmax", "wmin", "wmax"))
        if low_l <= length < high_l and low_w <= width < high_w:
            return card
    raise SystemExit(f"droop_estimate: no bin of {device['model']} holds {device['name']}")


def junction(card, area, perimeter, width, start, end, temperature):
    """Charge-averaged capacitance of one junction between two reverse biases."""
    delta = temperature - card.get("tnom", 27.0)
    parts = (
        (area, "cjs", "mjs", "pbs", "tcj", "tpb"),
        (max(perimeter - width, 0.0), "cjsws", "mjsws", "pbsws", "tcjsw", "tpbsw"),
        (width, "cjswgs", "mjswgs", "pbswgs", "tcjswg", "tpbswg"),
    )
    charge = 0.0
    for size, cj, mj, pb, tcj, tpb in parts:
        zero = card.get(cj) * (1 + card.get(tcj) * delta) * size
        potential = card.get(pb) - card.get(tpb) * delta
        grading = card.get(mj)

        # Extend the capacitance linearly into forward bias, as BSIM4 does
        def held(bias):
            if bias >= 0:
                return zero * potential / (1 - grading) * ((1 + bias / potential) ** (1 - grading) - 1)
            return zero * (bias + grading * bias * bias / (2 * potential))

        charge += held(start) - held(end)
    return charge / (start - end)


def overlap(card, width):
    # Leave out the bias-dependent overlap cgdl of the pfet, which adds below 0.01 fF
    return (card.get("cgdo") + card.get("cf")) * (width + card.get("xw") - 2 * card.get("dwc"))


def channel(card, length, width):
    return (EPSILON_OX / card.get("toxe") * (length + card.get("xl") - 2 * card.get("dlc"))
            * (width + card.get("xw") - 2 * card.get("dwc")))


def loads(pieces, capacitors, devices, bins, levels, temperature, supply):
    """Capacitance of a node to each other net, as (kind, other net, farads, device)."""
    found = []
    for first, second, value in capacitors:
        if (first in pieces) != (second in pieces):
            found.append(("wire", second if first in pieces else first, value, None))
    outputs = {device[terminal] for device in devices if device["g"] in pieces for terminal in ("d", "s")} - {"VDD", "VSS"}
    for device in devices:
        card = pick(bins, device)
        width = device["w"] * 1e-6
        for terminal in ("d", "s"):
            if device[terminal] in pieces:
                area, perimeter = device["a" + terminal] * 1e-12, device["p" + terminal] * 1e-6
                reverse = [supply - level if device["b"] == "VDD" else level for level in levels]
                found.append(("junction", device["b"], junction(card, area, perimeter, width, *reverse, temperature), device))
                found.append(("overlap", device["g"], overlap(card, width), device))

                # Count half the channel of a pfet that the sense output holds on, since
                # its channel stays inverted and splits between source and drain
                if MODELS[device["model"]] == "pshort_model" and device["g"] in outputs:
                    found.append(("channel", device["g"], channel(card, device["l"] * 1e-6, width) / 2, device))

        # Count the whole channel of an nfet gate, which stays inverted while the
        # bitline is high, and only the overlaps of a pfet gate, whose channel is off
        if device["g"] in pieces:
            gate = 2 * overlap(card, width)
            if MODELS[device["model"]] == "nshort_model":
                gate += channel(card, device["l"] * 1e-6, width)
            found.append(("gate", device["s"], gate, device))
    return found


def read_deck(folder):
    parameters = Parameters()
    includes, sources, instance, temperature = [], {}, [], 27.0
    for statement in statements(folder / "run.sp"):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".include" and words[1].startswith("/"):
            includes.append(Path(words[1]))
        elif keyword == ".param":
            parameters.text.update(assignments(statement[6:]))
        elif keyword == ".temp":
            temperature = float(words[1])
        elif keyword[0] == "v" and len(words) > 3 and words[2] == "0":
            sources[words[1].lower()] = " ".join(words[3:])
        elif keyword == "xdut":
            instance = [word.lower() for word in words[1:]]
    return parameters, includes, sources, instance, temperature


def read_cells(path, net):
    capacitors, devices, ports = [], [], []
    for statement in statements(path):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = words[2:]
        elif keyword[0] == "c" and len(words) >= 4:
            capacitors.append((words[1], words[2], number(words[3])))
        elif keyword[0] == "x" and len(words) > 5 and words[5] in MODELS:
            values = {key: float(value) for key, value in assignments(" ".join(words[6:])).items()}
            devices.append(dict(name=words[0], d=words[1], g=words[2], s=words[3], b=words[4], model=words[5], **values))
    names = {node for first, second, _ in capacitors for node in (first, second)}
    pieces = {name for name in names if re.fullmatch(rf"{net}([_#.:]\w*)?", name, re.I)}
    return capacitors, devices, ports, pieces


def waveform(text, parameters):
    """A deck source as times and values, a constant source as one point."""
    match = re.match(r"pwl\s*\((.*)\)", text, re.I)
    values = [number(token, parameters) for token in (match.group(1).split() if match else text.split()[-1:])]
    if len(values) == 1:
        return np.array([0.0]), np.array(values)
    return np.array(values[0::2]), np.array(values[1::2])


def edges(times, values):
    return [(times[index], times[index + 1]) for index in range(len(times) - 1) if values[index] != values[index + 1]]


def main():
    parser = argparse.ArgumentParser(description="Hand estimate of the read bitline droop of one droop run")
    parser.add_argument("folder", type=Path)
    folder = parser.parse_args().folder
    port, net, aggressor, wordline = "A", "rbla", "rblb", "RWLA[0]"
    print("Read bitline droop estimate")

    # Read the deck and the kit files it includes
    print(f"droop_estimate: reading {folder / 'run.sp'}")
    parameters, includes, sources, instance, temperature = read_deck(folder)
    for path in includes:
        if path.name == "models_global.spice" or path.name.startswith("parameters_fet_"):
            print(f"droop_estimate: reading kit parameters {path}")
            parameters.read(path)
    fets = next(path for path in includes if path.name == "models_fet.spice")
    print(f"droop_estimate: reading kit models {fets}")
    bins = read_bins(fets, parameters)
    supply = parameters.get("vdd")
    process = next(path.stem.split("_")[-1] for path in includes if path.name.startswith("parameters_fet_"))
    print(f"  corner {process}, {supply:.2f} V, {temperature:g} C")

    # Map the slice ports to the deck sources
    print(f"droop_estimate: reading {folder / 'cells.spice'}")
    capacitors, devices, ports, pieces = read_cells(folder / "cells.spice", net)
    drives = {name: waveform(sources[node], parameters) for name, node in zip(ports, instance) if node in sources}
    drives.update({name: (np.array([0.0]), np.array([0.0])) for name, node in zip(ports, instance) if node == "0"})

    def swing(name, start, end):
        if name not in drives:
            return 0.0
        times, values = drives[name]
        return float(np.interp(end, times, values) - np.interp(start, times, values))

    # Take the evaluate from the rise and fall of the read wordline
    (rise_start, rise_end), (fall_start, _) = edges(*drives[wordline])[:2]
    release = edges(*drives[f"PC{port}_N"])[0]
    evaluate = fall_start - rise_start
    selected = next(device for device in devices if device["g"] == wordline and pieces & {device["d"], device["s"]})
    stack = selected["s"] if selected["d"] in pieces else selected["d"]
    print(f"  evaluate from {1e9 * rise_start:g} ns to {1e9 * fall_start:g} ns, {1e9 * evaluate:g} ns")
    print(f"  bitline pieces: {', '.join(sorted(pieces))}; {wordline} opens {selected['name']} to {stack}")

    # Read the swings from the waveform when the folder has one
    start_level, stack_levels, simulated_end, lowest = supply, None, None, None
    aggressor_swing, aggressor_release = supply, None
    waves = folder / "waves.dat"
    if waves.exists():
        print(f"droop_estimate: reading {waves}")
        names = waves.read_text().split("\n", 1)[0].split()
        table = np.loadtxt(waves, skiprows=1)
        time = table[:, 0]
        victim = table[:, names.index(f"v(xdut.{net})")]
        other = table[:, names.index(f"v(xdut.{aggressor})")]
        start_level = float(np.interp(rise_start, time, victim))
        simulated_end = float(np.interp(fall_start, time, victim))
        within = np.flatnonzero((time >= rise_start) & (time <= fall_start))
        deepest = within[np.argmin(victim[within])]
        lowest = (time[deepest], victim[deepest])
        aggressor_swing = float(np.interp(rise_start, time, other) - np.interp(fall_start, time, other))
        aggressor_release = float(np.interp(release[1], time, other) - np.interp(release[0], time, other))
        if f"v(xdut.{stack})" in names:
            node = table[:, names.index(f"v(xdut.{stack})")]
            stack_levels = tuple(float(np.interp(moment, time, node)) for moment in (rise_start, fall_start))
        print(f"  {net} {start_level:.4f} V at the start of the evaluate, {aggressor} falls {aggressor_swing:.4f} V")
    else:
        print(f"  no waves.dat, so {aggressor} is taken to fall {supply:.2f} V from the supply")

    # Sum the loads, with the junctions taken across the droop found in the pass before
    droop = 0.0
    leaking = sum(1 for device in devices if device["g"].startswith(f"RWL{port}[") and device is not selected
                  and pieces & {device["d"], device["s"]})
    for _ in range(4):
        found = loads(pieces, capacitors, devices, bins, (start_level, start_level - max(droop, 0.01)), temperature, supply)
        total = sum(value for _, _, value, _ in found)
        couple = sum(value for kind, other, value, _ in found if kind == "wire" and other == aggressor)
        coupling = couple / total * aggressor_swing
        leakage = leaking * OFF_CURRENT * evaluate / total
        droop = coupling + leakage

    # Print the loads by group
    print(f"Capacitance on {net}, junctions from {start_level:.3f} V to {start_level - droop:.3f} V")
    wires = {}
    for kind, other, value, _ in found:
        if kind == "wire":
            wires[other] = wires.get(other, 0.0) + value
    count = sum(1 for kind, *_ in found if kind == "wire")
    print(f"  {f'wires, {count} capacitors of cells.spice':44s}{1e15 * sum(wires.values()):8.3f} fF")
    for other in sorted(wires, key=wires.get, reverse=True)[:5]:
        print(f"    {f'to {other}':42s}{1e15 * wires[other]:8.3f} fF")
    groups = {}
    for kind, other, value, device in found:
        if device is None:
            continue
        if device["g"].startswith("RWL"):
            group = "read stack tops"
        elif device["g"].startswith("PC"):
            group = "precharge pfet"
        elif kind == "gate":
            group = "sense inverter"
        else:
            group = f"{device['name']}, gate {device['g']}"
        entry = groups.setdefault(f"{group}, {kind}", [set(), 0.0])
        entry[0].add(device["name"])
        entry[1] += value
    for label, (names, value) in groups.items():
        print(f"  {f'{label} ({len(names)})':44s}{1e15 * value:8.3f} fF")
    print(f"  {'C_total':44s}{1e15 * total:8.3f} fF")
    print(f"  {f'C_couple, {net} to {aggressor}':44s}{1e15 * couple:8.3f} fF")

    # Print the estimate
    print("Estimate")
    print(f"  {f'coupling, {1e15 * couple:.3f} / {1e15 * total:.3f} fF x {aggressor_swing:.4f} V':44s}{1000 * coupling:8.1f} mV")
    print(f"  {f'leakage, {leaking} x {1e9 * OFF_CURRENT:.3f} nA x {1e9 * evaluate:g} ns / C_total':44s}{1000 * leakage:8.1f} mV")
    print(f"  {f'dV_{port}':44s}{1000 * droop:8.1f} mV")
    if (process, supply, temperature) != OFF_CORNER:
        print(f"  the off current belongs to {OFF_CORNER[0]} {OFF_CORNER[1]} V {OFF_CORNER[2]:g} C, not to this corner")
    keepers = {device["name"]: device for kind, _, _, device in found if kind == "channel"}
    for device in keepers.values():
        print(f"  {device['name']} ({device['w']:g}/{device['l']:g}, gate {device['g']}) holds {net} up, its current is left out")

    # Print the edges that the estimate leaves out
    print("Left out of the estimate")
    coupled = {}
    for kind, other, value, _ in found:
        if kind in ("wire", "overlap", "channel"):
            coupled[other] = coupled.get(other, 0.0) + value
    release_kick = sum(value * swing(other, *release) for other, value in coupled.items()) / total
    print(f"  {'precharge release, wires and overlaps':44s}{1000 * release_kick:+8.1f} mV")
    if aggressor_release is not None:
        print(f"  {f'precharge release, {aggressor} up {aggressor_release:.4f} V':44s}{1000 * couple * aggressor_release / total:+8.1f} mV")
        release_kick += couple * aggressor_release / total
    rise_kick = sum(value * swing(other, rise_start, rise_end) for other, value in coupled.items()) / total
    print(f"  {'wordline rise, wires and overlaps':44s}{1000 * rise_kick:+8.1f} mV")

    # Charge the stack node that the read wordline opens, against its static and switching neighbours
    sharing = 0.0
    if stack_levels:
        rise = stack_levels[1] - stack_levels[0]
        for kind, other, value, _ in loads({stack}, capacitors, devices, bins, stack_levels, temperature, supply):
            if other not in pieces:
                moved = -aggressor_swing if other == aggressor else swing(other, rise_start, fall_start)
                sharing -= value * (rise - moved) / total
        print(f"  {f'charge into {stack}, up {rise:.3f} V':44s}{1000 * sharing:+8.1f} mV")
        fuller = droop - rise_kick - sharing
        print(f"  {f'dV_{port} with the wordline terms':44s}{1000 * fuller:8.1f} mV")
        print(f"  {'end below the supply with all terms':44s}{1000 * (fuller - release_kick):8.1f} mV")
    else:
        fuller = None
        print(f"  charge into {stack} needs v(xdut.{stack}) in waves.dat")

    # Compare with the run
    if (folder / "droop.dat").exists():
        rows = np.loadtxt(folder / "droop.dat", skiprows=1, ndmin=2)
        end = float(rows[rows[:, 0] == 0][0, 1])
        below = supply - end
        print("Simulated")
        print(f"  {f'{net} ends at {end:.4f} V, below the supply':44s}{1000 * below:8.1f} mV")
        if keepers:
            print(f"    no ratio, because the keeper that the estimate leaves out restores {net}")
        else:
            fuller_ratio = f", with all terms {(fuller - release_kick) / below:.2f}" if fuller else ""
            print(f"    dV_{port} / simulated {droop / below:.2f}{fuller_ratio}")
        if simulated_end is not None and fuller and not keepers:
            fall = start_level - simulated_end
            print(f"  {'fall from the start of the evaluate':44s}{1000 * fall:8.1f} mV")
            print(f"    dV_{port} / simulated {droop / fall:.2f}, with the wordline terms {fuller / fall:.2f}")
        if lowest is not None:
            print(f"  {f'lowest point {lowest[1]:.4f} V at {1e9 * lowest[0]:.3f} ns':44s}{1000 * (start_level - lowest[1]):8.1f} mV below the start")


if __name__ == "__main__":
    main()
