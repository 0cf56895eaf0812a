* fanout test case inverter_six, written by fanout_cases.py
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
.subckt inverter_six A B Y0 Y1 Y2 Y3 Y4 Y5 VDD VSS
xdrive A X VDD VSS inv
xload0 X Y0 VDD VSS inv
xload1 X Y1 VDD VSS inv
xload2 X Y2 VDD VSS inv
xload3 X Y3 VDD VSS inv
xload4 X Y4 VDD VSS inv
xload5 X Y5 VDD VSS inv
.ends
