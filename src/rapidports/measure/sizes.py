"""Extracted MOS sizes against the generator's request"""

import argparse
import os
import re
import sys
from pathlib import Path

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# Sizes agree when they differ by less than half a grid step
TOLERANCE = 0.0025


class SizeError(ValueError):
    pass


def devices(text):
    """(model, w, l, nf) of every MOS line in a flat SPICE netlist, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        values = dict(re.findall(r"(\w+)=(\S+)", line.lower()))
        try:
            w, l = float(values["w"]), float(values["l"])
            nf = int(float(values.get("nf", "1")))
        except (KeyError, ValueError):
            raise SizeError(f"can't read the size of: {line.strip()}") from None
        found.append((model, w, l, nf))
    return found


def compare(found, kind, w, l, nf, copies):
    """Figures and problems of the extracted devices against copies of a device of nf fingers of w x l."""
    model = MODELS[kind]
    problems = []
    fingers = 0
    for other, width, length, count in found:
        if other != model:
            problems.append(f"a {other} where only {model} was drawn")
            continue
        per_finger = width / count
        if abs(per_finger - w) > TOLERANCE:
            problems.append(f"finger width {per_finger:g} um where {w:g} um was asked for")
        if abs(length - l) > TOLERANCE:
            problems.append(f"length {length:g} um where {l:g} um was asked for")
        fingers += count
    if fingers != nf * copies:
        problems.append(f"{fingers} fingers where {nf * copies} were asked for")
    total = sum(width for other, width, _, _ in found if other == model)
    return {"errors": len(problems), "fingers": fingers, "width_um": total}, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the extracted MOS sizes with the generator's request")
    parser.add_argument("--kind", choices=sorted(MODELS), required=True)
    parser.add_argument("--w", type=float, required=True, help="finger width (um)")
    parser.add_argument("--l", type=float, required=True, help="length (um)")
    parser.add_argument("--nf", type=int, required=True, help="fingers of one device")
    parser.add_argument("--copies", type=int, default=1)
    parser.add_argument("--netlist", type=Path, default=None, help="default: $SIGNOFF_NETLIST")
    arguments = parser.parse_args(argv)
    path = arguments.netlist or Path(os.environ.get("SIGNOFF_NETLIST", ""))
    print(f"sizes: reading {path}", file=sys.stderr)
    try:
        if not str(path) or not path.is_file():
            raise SizeError(f"no netlist at {path}")
        found = devices(path.read_text())
        if not found:
            raise SizeError(f"{path} holds no MOS device")
        figures, problems = compare(found, arguments.kind, arguments.w, arguments.l, arguments.nf, arguments.copies)
    except SizeError as error:
        print(f"sizes: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"sizes: {problem}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
