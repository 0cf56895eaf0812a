* two nfet fingers of 0.42/0.15 with separate gates and a shared drain, with their body tap
.subckt nfet_tap_split_2f S D G0 G1 B
XM0 D G0 S B sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
XM1 D G1 S B sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
.ends
