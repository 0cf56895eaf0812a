v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Register-file write port} -1100 -420 0 0 0.5 0.5 {}
T {RBLA and RBLB connect to no device. They are the} -1100 40 0 0 0.3 0.3 {}
T {read bitline stubs at the right edge of the layout.} -1100 70 0 0 0.3 0.3 {}
T {Input multiplexer} -760 -390 0 0 0.3 0.3 {}
T {Latch input gate} -160 -390 0 0 0.3 0.3 {}
T {Feedback inverter} 140 -390 0 0 0.3 0.3 {}
T {Latch inverter} 440 -390 0 0 0.3 0.3 {}
T {Write bitline drivers} 740 -390 0 0 0.3 0.3 {}
N -680 -200 -580 -200 {lab=VSS}
N -720 -200 -760 -200 {lab=RFS}
N -680 -100 -580 -100 {lab=VDD}
N -720 -100 -760 -100 {lab=RFS_N}
N -680 -230 -680 -250 {lab=MD}
N -680 -170 -680 -130 {lab=X}
N -680 -70 -680 -50 {lab=MD}
N -380 -200 -280 -200 {lab=VSS}
N -420 -200 -460 -200 {lab=RFS_N}
N -380 -100 -280 -100 {lab=VDD}
N -420 -100 -460 -100 {lab=RFS}
N -380 -230 -380 -250 {lab=Y}
N -380 -170 -380 -130 {lab=X}
N -380 -70 -380 -50 {lab=Y}
N -80 -200 20 -200 {lab=VSS}
N -120 -200 -160 -200 {lab=LAT}
N -80 -100 20 -100 {lab=VDD}
N -120 -100 -160 -100 {lab=LAT_N}
N -80 -230 -80 -250 {lab=X}
N -80 -170 -80 -130 {lab=D}
N -80 -70 -80 -50 {lab=X}
N 220 -280 320 -280 {lab=VDD}
N 180 -280 140 -280 {lab=LAT}
N 220 -180 320 -180 {lab=VDD}
N 220 -80 320 -80 {lab=VSS}
N 220 20 320 20 {lab=VSS}
N 180 20 140 20 {lab=LAT_N}
N 180 -180 180 -80 {lab=DB}
N 180 -130 140 -130 {lab=DB}
N 220 -310 220 -330 {lab=VDD}
N 220 -250 220 -210 {lab=PM}
N 220 -150 220 -110 {lab=D}
N 220 -50 220 -10 {lab=NM}
N 220 50 220 70 {lab=VSS}
N 520 -180 620 -180 {lab=VDD}
N 520 -80 620 -80 {lab=VSS}
N 480 -180 480 -80 {lab=D}
N 480 -130 440 -130 {lab=D}
N 520 -210 520 -230 {lab=VDD}
N 520 -150 520 -110 {lab=DB}
N 520 -50 520 -30 {lab=VSS}
N 820 -180 920 -180 {lab=VDD}
N 820 -80 920 -80 {lab=VSS}
N 780 -180 780 -80 {lab=DB}
N 780 -130 740 -130 {lab=DB}
N 820 -210 820 -230 {lab=VDD}
N 820 -150 820 -110 {lab=WBL}
N 820 -50 820 -30 {lab=VSS}
N 1120 -180 1220 -180 {lab=VDD}
N 1120 -80 1220 -80 {lab=VSS}
N 1080 -180 1080 -80 {lab=D}
N 1080 -130 1040 -130 {lab=D}
N 1120 -210 1120 -230 {lab=VDD}
N 1120 -150 1120 -110 {lab=WBLB}
N 1120 -50 1120 -30 {lab=VSS}
C {devices/ipin.sym} -1060 -330 0 0 {name=p1 lab=MD}
C {devices/ipin.sym} -1060 -300 0 0 {name=p2 lab=Y}
C {devices/ipin.sym} -1060 -270 0 0 {name=p3 lab=RFS}
C {devices/ipin.sym} -1060 -240 0 0 {name=p4 lab=RFS_N}
C {devices/ipin.sym} -1060 -210 0 0 {name=p5 lab=LAT}
C {devices/ipin.sym} -1060 -180 0 0 {name=p6 lab=LAT_N}
C {devices/opin.sym} -1000 -150 0 0 {name=p7 lab=WBL}
C {devices/opin.sym} -1000 -120 0 0 {name=p8 lab=WBLB}
C {devices/iopin.sym} -1020 -90 0 0 {name=p9 lab=RBLA}
C {devices/iopin.sym} -1020 -60 0 0 {name=p10 lab=RBLB}
C {devices/iopin.sym} -1020 -30 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -1020 0 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -700 -200 0 0 {name=M_mux_md_n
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
C {devices/lab_pin.sym} -580 -200 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -760 -200 0 0 {name=l2 lab=RFS}
C {sky130_fd_pr/pfet_01v8.sym} -700 -100 0 0 {name=M_mux_md_p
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
C {devices/lab_pin.sym} -580 -100 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -760 -100 0 0 {name=l4 lab=RFS_N}
C {devices/lab_pin.sym} -680 -250 0 1 {name=l5 lab=MD}
C {devices/lab_pin.sym} -680 -150 0 1 {name=l6 lab=X}
C {devices/lab_pin.sym} -680 -50 0 1 {name=l7 lab=MD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=M_mux_y_n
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
C {devices/lab_pin.sym} -280 -200 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -460 -200 0 0 {name=l9 lab=RFS_N}
C {sky130_fd_pr/pfet_01v8.sym} -400 -100 0 0 {name=M_mux_y_p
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
C {devices/lab_pin.sym} -280 -100 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -460 -100 0 0 {name=l11 lab=RFS}
C {devices/lab_pin.sym} -380 -250 0 1 {name=l12 lab=Y}
C {devices/lab_pin.sym} -380 -150 0 1 {name=l13 lab=X}
C {devices/lab_pin.sym} -380 -50 0 1 {name=l14 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} -100 -200 0 0 {name=M_latch_in_n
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
C {devices/lab_pin.sym} 20 -200 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -160 -200 0 0 {name=l16 lab=LAT}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=M_latch_in_p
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
C {devices/lab_pin.sym} 20 -100 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -160 -100 0 0 {name=l18 lab=LAT_N}
C {devices/lab_pin.sym} -80 -250 0 1 {name=l19 lab=X}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l20 lab=D}
C {devices/lab_pin.sym} -80 -50 0 1 {name=l21 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -280 0 0 {name=M_feedback_clock_p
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
C {devices/lab_pin.sym} 320 -280 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 140 -280 0 0 {name=l23 lab=LAT}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=M_feedback_p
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
C {devices/lab_pin.sym} 320 -180 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=M_feedback_n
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
C {devices/lab_pin.sym} 320 -80 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=M_feedback_clock_n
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
C {devices/lab_pin.sym} 320 20 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 140 20 0 0 {name=l27 lab=LAT_N}
C {devices/lab_pin.sym} 140 -130 0 0 {name=l28 lab=DB}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l30 lab=PM}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l31 lab=D}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l32 lab=NM}
C {devices/lab_pin.sym} 220 70 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -180 0 0 {name=M_latch_inv_p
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
C {devices/lab_pin.sym} 620 -180 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=M_latch_inv_n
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
C {devices/lab_pin.sym} 620 -80 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l36 lab=D}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l38 lab=DB}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -180 0 0 {name=M_driver_wbl_p
W=0.8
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
C {devices/lab_pin.sym} 920 -180 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=M_driver_wbl_n
W=0.7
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
C {devices/lab_pin.sym} 920 -80 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 740 -130 0 0 {name=l42 lab=DB}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l44 lab=WBL}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -180 0 0 {name=M_driver_wblb_p
W=0.8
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
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -80 0 0 {name=M_driver_wblb_n
W=0.7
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
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1040 -130 0 0 {name=l48 lab=D}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l50 lab=WBLB}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l51 lab=VSS}
