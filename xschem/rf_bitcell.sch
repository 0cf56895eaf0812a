v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10T register-file bitcell} -1100 -420 0 0 0.5 0.5 {}
N -200 -210 -200 -50 {lab=Q}
N -160 -240 -160 -20 {lab=QB}
N -160 -130 -120 -130 {lab=QB}
N -200 -270 -200 -290 {lab=VDD}
N -200 10 -200 30 {lab=VSS}
N -200 -240 -330 -240 {lab=VDD}
N -200 -20 -330 -20 {lab=VSS}
N -380 -160 -380 -180 {lab=Q}
N -380 -180 -200 -180 {lab=Q}
N -380 -100 -380 -80 {lab=WBL}
N -380 -80 -520 -80 {lab=WBL}
N -420 -130 -440 -130 {lab=WWL}
N -380 -130 -270 -130 {lab=VSS}
N -520 -330 -520 40 {lab=WBL}
N -720 -210 -720 -330 {lab=RBLA}
N -720 -150 -720 -90 {lab=STACK_A}
N -680 -180 -640 -180 {lab=RWLA}
N -680 -60 -640 -60 {lab=Q}
N -720 -30 -720 -10 {lab=VSS}
N -720 -180 -850 -180 {lab=VSS}
N -720 -60 -850 -60 {lab=VSS}
N 200 -210 200 -50 {lab=QB}
N 160 -240 160 -20 {lab=Q}
N 160 -130 120 -130 {lab=Q}
N 200 -270 200 -290 {lab=VDD}
N 200 10 200 30 {lab=VSS}
N 200 -240 330 -240 {lab=VDD}
N 200 -20 330 -20 {lab=VSS}
N 380 -160 380 -180 {lab=QB}
N 380 -180 200 -180 {lab=QB}
N 380 -100 380 -80 {lab=WBLB}
N 380 -80 520 -80 {lab=WBLB}
N 420 -130 440 -130 {lab=WWL}
N 380 -130 270 -130 {lab=VSS}
N 520 -330 520 40 {lab=WBLB}
N 720 -210 720 -330 {lab=RBLB}
N 720 -150 720 -90 {lab=STACK_B}
N 680 -180 640 -180 {lab=RWLB}
N 680 -60 640 -60 {lab=Q}
N 720 -30 720 -10 {lab=VSS}
N 720 -180 850 -180 {lab=VSS}
N 720 -60 850 -60 {lab=VSS}
C {devices/ipin.sym} -1060 -330 0 0 {name=p1 lab=WBL}
C {devices/ipin.sym} -1060 -300 0 0 {name=p2 lab=WBLB}
C {devices/opin.sym} -1000 -270 0 0 {name=p3 lab=RBLA}
C {devices/opin.sym} -1000 -240 0 0 {name=p4 lab=RBLB}
C {devices/ipin.sym} -1060 -210 0 0 {name=p5 lab=WWL}
C {devices/ipin.sym} -1060 -180 0 0 {name=p6 lab=RWLA}
C {devices/ipin.sym} -1060 -150 0 0 {name=p7 lab=RWLB}
C {devices/iopin.sym} -1020 -120 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -1020 -90 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -180 -240 0 1 {name=M_pullup_q
W=0.42
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -180 -20 0 1 {name=M_pulldown_q
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -120 -130 0 1 {name=l1 lab=QB}
C {devices/lab_pin.sym} -200 -290 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -200 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -330 -240 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -330 -20 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 -130 0 0 {name=M_access_q
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -290 -180 0 0 {name=l6 lab=Q}
C {devices/lab_pin.sym} -440 -130 0 0 {name=l7 lab=WWL}
C {devices/lab_pin.sym} -270 -130 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -520 -330 0 0 {name=l9 lab=WBL}
C {sky130_fd_pr/nfet_01v8.sym} -700 -180 0 1 {name=M_read_access_a
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -700 -60 0 1 {name=M_read_pulldown_a
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -720 -330 0 0 {name=l10 lab=RBLA}
C {devices/lab_pin.sym} -720 -120 0 1 {name=l11 lab=STACK_A}
C {devices/lab_pin.sym} -640 -180 0 1 {name=l12 lab=RWLA}
C {devices/lab_pin.sym} -640 -60 0 1 {name=l13 lab=Q}
C {devices/lab_pin.sym} -720 -10 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -850 -180 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -850 -60 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -240 0 0 {name=M_pullup_qb
W=0.42
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 -20 0 0 {name=M_pulldown_qb
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l17 lab=Q}
C {devices/lab_pin.sym} 200 -290 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 200 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 330 -240 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 330 -20 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -130 0 1 {name=M_access_qb
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 290 -180 0 1 {name=l22 lab=QB}
C {devices/lab_pin.sym} 440 -130 0 1 {name=l23 lab=WWL}
C {devices/lab_pin.sym} 270 -130 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l25 lab=WBLB}
C {sky130_fd_pr/nfet_01v8.sym} 700 -180 0 0 {name=M_read_access_b
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=M_read_pulldown_b
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l26 lab=RBLB}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l27 lab=STACK_B}
C {devices/lab_pin.sym} 640 -180 0 0 {name=l28 lab=RWLB}
C {devices/lab_pin.sym} 640 -60 0 0 {name=l29 lab=Q}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 850 -180 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 850 -60 0 1 {name=l32 lab=VSS}
