* nfet 4 x 0.42/0.15, four fingers, with its body tap
.subckt nfet_tap_4f S D G B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=4 m=1
.ends
