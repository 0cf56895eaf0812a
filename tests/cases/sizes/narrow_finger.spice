* four fingers of 0.42/0.15, as Magic writes them
.subckt nfet_tap_4f S D G B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.415 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.415 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.415 l=0.15
X3 S G D B sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3
+ as=0.1 ps=1.3 w=0.415 l=0.15
.ends
