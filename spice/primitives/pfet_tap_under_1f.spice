* pfet 0.42/0.18 with its gate contact on the bottom end, with its body tap
.subckt pfet_tap_under_1f S D G B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 nf=1 m=1
.ends
