v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 60 100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=WBL dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=WBLB dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RBLA dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=RBLB dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=WWL dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=RWLA dir=in}
B 5 97.5 57.5 102.5 62.5 {name=RWLB dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -125 0 0 0.2 0.2 {}
T {WBL} -75 -66 0 0 0.2 0.2 {}
T {WBLB} 75 -66 0 1 0.2 0.2 {}
T {RBLA} -75 -26 0 0 0.2 0.2 {}
T {RBLB} 75 -26 0 1 0.2 0.2 {}
T {WWL} -75 14 0 0 0.2 0.2 {}
T {RWLA} -75 54 0 0 0.2 0.2 {}
T {RWLB} 75 54 0 1 0.2 0.2 {}
T {VDD} 5 -96 0 0 0.2 0.2 {}
T {VSS} 5 84 0 0 0.2 0.2 {}
