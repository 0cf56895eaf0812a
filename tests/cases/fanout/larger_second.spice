* fanout test case larger_second, written by fanout_cases.py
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
.subckt larger_second A B VDD VSS
xdrive1 A B X VDD VSS nand2
xdrive2 B A Z VDD VSS nand2
xfirst0 X F0 VDD VSS inv
xfirst1 X F1 VDD VSS inv
xsecond0 Z S0 VDD VSS inv
xsecond1 Z S1 VDD VSS inv
xsecond2 Z S2 VDD VSS inv
xsecond3 Z S3 VDD VSS inv
.ends
