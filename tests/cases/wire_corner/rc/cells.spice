* rf_8x8, extracted by Magic
.subckt rf_8x8 A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
Rw0 A A__a_1_2n1 200
Rw1 Y Y__a_3_4n1 50.5
Cw0 A VSS 1e-15
Cw1 A Y 2.5e-16
Rtie0 VDD VDD__label0 1m
.ends rf_8x8
