* one line with nf = 4
.subckt nfet_tap_4f S D G B
X0 D G S B sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4
.ends
