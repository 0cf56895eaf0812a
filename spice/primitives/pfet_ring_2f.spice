* pfet 2 x 0.84/0.18 inside an n guard ring
.subckt pfet_ring_2f S D G B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=1.68 L=0.18 nf=2 m=1
.ends
