* fanout test case resistor, written by fanout_cases.py
.subckt inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 m=1
.ends
.subckt nand2 A B Y VDD VSS
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 m=1
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 m=1
.ends
.subckt resistor A Y VDD VSS
xdrive A Y VDD VSS inv
r1 Y VSS 1k
.ends
