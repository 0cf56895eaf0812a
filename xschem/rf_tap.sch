v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Register-file tap column} -120 -280 0 0 0.5 0.5 {}
T {No devices. The n tap ties to VDD and the p tap ties to VSS in the layout.} -120 -230 0 0 0.3 0.3 {}
T {The four bitlines pass through the column on metal of their own name.} -120 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -130 0 0 {name=p1 lab=WBL}
C {devices/iopin.sym} -100 -100 0 0 {name=p2 lab=WBLB}
C {devices/iopin.sym} -100 -70 0 0 {name=p3 lab=RBLA}
C {devices/iopin.sym} -100 -40 0 0 {name=p4 lab=RBLB}
C {devices/iopin.sym} -100 -10 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -100 20 0 0 {name=p6 lab=VSS}
