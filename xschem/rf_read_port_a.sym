v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 100 -100 120 -100 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=RBLA dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=RBLB dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=QA dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=PCA_N dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=OEA dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=OEA_N dir=in}
B 5 117.5 57.5 122.5 62.5 {name=WBL dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=WBLB dir=inout}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 -155 0 0 0.2 0.2 {}
T {RBLA} -95 -106 0 0 0.2 0.2 {}
T {RBLB} -95 -66 0 0 0.2 0.2 {}
T {QA} 95 -106 0 1 0.2 0.2 {}
T {PCA_N} -95 14 0 0 0.2 0.2 {}
T {OEA} -95 54 0 0 0.2 0.2 {}
T {OEA_N} -95 94 0 0 0.2 0.2 {}
T {WBL} 95 54 0 1 0.2 0.2 {}
T {WBLB} 95 94 0 1 0.2 0.2 {}
T {VDD} 0 -126 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 114 0 0 0.2 0.2 {hcenter=true}
