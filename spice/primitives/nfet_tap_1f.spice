* nfet 0.42/0.15, one finger, with its body tap
.subckt nfet_tap_1f S D G B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
.ends
