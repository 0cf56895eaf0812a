# This script writes the fanout test netlists beside it (run it with the project's Python).

from pathlib import Path

HERE = Path(__file__).resolve().parent
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

LEAVES = f""".subckt inv A Y VDD VSS
XN Y A VSS VSS {NFET} L=0.15 W=0.42 nf=1 m=1
XP Y A VDD VDD {PFET} L=0.18 W=0.42 nf=1 m=1
.ends
.subckt nand2 A B Y VDD VSS
XN1 Y A N1 VSS {NFET} L=0.15 W=0.42 nf=1 m=1
XN2 N1 B VSS VSS {NFET} L=0.15 W=0.42 nf=1 m=1
XP1 Y A VDD VDD {PFET} L=0.18 W=0.42 nf=1 m=1
XP2 Y B VDD VDD {PFET} L=0.18 W=0.42 nf=1 m=1
.ends
"""


def top(name, driver, loads, extra=""):
    """A top cell whose net X is driven by driver and loaded by loads inverters."""
    lines = [f".subckt {name} A B {' '.join(f'Y{index}' for index in range(loads))} VDD VSS"]
    lines.append("xdrive A X VDD VSS inv" if driver == "inv" else "xdrive A B X VDD VSS nand2")
    lines += [f"xload{index} X Y{index} VDD VSS inv" for index in range(loads)]
    lines += [extra, ".ends"] if extra else [".ends"]
    return "\n".join(lines) + "\n"


def write(name, text):
    path = HERE / f"{name}.spice"
    path.write_text(f"* fanout test case {name}, written by fanout_cases.py\n" + text)
    print(f"wrote {path.name}")


write("nand_five", LEAVES + top("nand_five", "nand2", 5))
write("nand_six", LEAVES + top("nand_six", "nand2", 6))
write("inverter_six", LEAVES + top("inverter_six", "inv", 6))

# an input port that drives six gates is driven from outside the cell
write("port_six", LEAVES + ".subckt port_six A " + " ".join(f"Y{index}" for index in range(6)) + " VDD VSS\n"
      + "\n".join(f"xload{index} A Y{index} VDD VSS inv" for index in range(6)) + "\n.ends\n")

# two internal nets with unequal fanouts, the larger first and then second
for name, first, second in (("larger_first", 4, 2), ("larger_second", 2, 4)):
    lines = [f".subckt {name} A B VDD VSS", "xdrive1 A B X VDD VSS nand2", "xdrive2 B A Z VDD VSS nand2"]
    lines += [f"xfirst{index} X F{index} VDD VSS inv" for index in range(first)]
    lines += [f"xsecond{index} Z S{index} VDD VSS inv" for index in range(second)]
    write(name, LEAVES + "\n".join(lines + [".ends"]) + "\n")

# broken netlists
write("unknown_model", LEAVES + ".subckt unknown_model A Y VDD VSS\nxdrive A Y VDD VSS nor9\n.ends\n")
write("no_ends", LEAVES + ".subckt no_ends A Y VDD VSS\nxdrive A Y VDD VSS inv\n")
write("resistor", LEAVES + ".subckt resistor A Y VDD VSS\nxdrive A Y VDD VSS inv\nr1 Y VSS 1k\n.ends\n")
write("wrong_nodes", LEAVES + ".subckt wrong_nodes A Y VDD VSS\nxdrive A Y VDD inv\n.ends\n")
