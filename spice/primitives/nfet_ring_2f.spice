* nfet 2 x 0.84/0.15 inside a p guard ring
.subckt nfet_ring_2f S D G B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2 m=1
.ends
