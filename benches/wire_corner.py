"""Wire corner copy of a run folder"""

# Copies a signoff run folder of an rc bench and scales every extracted wire resistor
# (Rw) and wire capacitor (Cw) of its cells.spice, so that the deck can be run again
# with plain ngspice at another interconnect corner. signoff extracts the wires once, so
# its res and cap corners change the kit's resistor and capacitor models but no wire.
#   python3 benches/wire_corner.py RUN_FOLDER COPY --resistance 1.33 --capacitance 1.15
#   (cd COPY && SPICE_USERINIT_DIR=OUT/spice ngspice -b run.sp)
# where OUT is the signoff run's output folder, whose spice/.spiceinit selects the kit's
# compatibility mode as signoff's own runs do.

import argparse
import re
import shutil
import sys
from pathlib import Path

WIRE = re.compile(r"^(?P<name>[RC]w\d+)\s+(?P<a>\S+)\s+(?P<b>\S+)\s+(?P<value>\S+)\s*$")


def scaled(text, resistance, capacitance):
    """The netlist text with its wire elements scaled, and the count of each kind."""
    lines, counts = [], {"R": 0, "C": 0}
    for number, line in enumerate(text.splitlines(), start=1):
        found = WIRE.match(line)
        if found:
            kind = found["name"][0]
            try:
                value = float(found["value"])
            except ValueError:
                raise ValueError(f"line {number}: the value of {found['name']} is '{found['value']}'") from None
            value *= resistance if kind == "R" else capacitance
            line = f"{found['name']} {found['a']} {found['b']} {value:.6g}"
            counts[kind] += 1
        lines.append(line)
    return "\n".join(lines) + "\n", counts


def main(arguments):
    parser = argparse.ArgumentParser(description="Copy a run folder with its wires scaled.")
    parser.add_argument("run", type=Path)
    parser.add_argument("copy", type=Path)
    parser.add_argument("--resistance", type=float, required=True)
    parser.add_argument("--capacitance", type=float, required=True)
    args = parser.parse_args(arguments)

    # Check the folder and the factors
    for name in ("run.sp", "cells.spice"):
        if not (args.run / name).is_file():
            print(f"wire_corner: {args.run} holds no {name}", file=sys.stderr)
            return 1
    if not (args.resistance > 0 and args.capacitance > 0):
        print("wire_corner: the factors must be positive", file=sys.stderr)
        return 1

    # Write the copy
    try:
        text, counts = scaled((args.run / "cells.spice").read_text(), args.resistance, args.capacitance)
    except ValueError as error:
        print(f"wire_corner: {args.run / 'cells.spice'}, {error}", file=sys.stderr)
        return 1
    if not counts["R"] or not counts["C"]:
        print(f"wire_corner: {args.run / 'cells.spice'} holds {counts['R']} wire resistors and "
              f"{counts['C']} wire capacitors, where an rc extraction holds both", file=sys.stderr)
        return 1
    args.copy.mkdir(parents=True, exist_ok=True)
    shutil.copy(args.run / "run.sp", args.copy / "run.sp")
    (args.copy / "cells.spice").write_text(text)
    print(f"wire_corner: wrote {args.copy} with {counts['R']} resistors times {args.resistance:g} "
          f"and {counts['C']} capacitors times {args.capacitance:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
