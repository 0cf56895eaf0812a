v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Register-file tap column} -120 -160 0 0 0.5 0.5 {}
T {No devices. The n tap ties to VDD and the p tap ties to VSS in the layout.} -120 -110 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -10 0 0 {name=p2 lab=VSS}
