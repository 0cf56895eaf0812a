* pfet 4 x 0.42/0.18, four fingers, with its body tap
.subckt pfet_tap_4f S D G B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=1.68 L=0.18 nf=4 m=1
.ends
