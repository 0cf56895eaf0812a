v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Register-file read port A} -1100 -420 0 0 0.5 0.5 {}
T {RBLB passes through the cell. WBL and WBLB are} -1100 20 0 0 0.3 0.3 {}
T {the write bitline stubs. None of them has a device.} -1100 50 0 0 0.3 0.3 {}
T {Keeper and precharge} -760 -390 0 0 0.3 0.3 {}
T {Sense inverter} -460 -390 0 0 0.3 0.3 {}
T {NAND to the output pfet gate} -160 -390 0 0 0.3 0.3 {}
T {NOR to the output nfet gate} 440 -390 0 0 0.3 0.3 {}
T {Three-state output driver} 1040 -390 0 0 0.3 0.3 {}
N -680 -180 -580 -180 {lab=VDD}
N -720 -180 -760 -180 {lab=PCA_N}
N -680 -210 -680 -230 {lab=VDD}
N -680 -150 -680 -130 {lab=RBLA}
N -380 -180 -280 -180 {lab=VDD}
N -380 -80 -280 -80 {lab=VSS}
N -420 -180 -420 -80 {lab=RBLA}
N -420 -130 -460 -130 {lab=RBLA}
N -380 -210 -380 -230 {lab=VDD}
N -380 -150 -380 -110 {lab=S}
N -380 -50 -380 -30 {lab=VSS}
N -80 -180 20 -180 {lab=VDD}
N -80 -80 20 -80 {lab=VSS}
N -80 20 20 20 {lab=VSS}
N -120 20 -160 20 {lab=OEA}
N -120 -180 -120 -80 {lab=S}
N -120 -130 -160 -130 {lab=S}
N -80 -210 -80 -230 {lab=VDD}
N -80 -150 -80 -110 {lab=PG}
N -80 -50 -80 -10 {lab=X1}
N -80 50 -80 70 {lab=VSS}
N 220 -180 320 -180 {lab=VDD}
N 180 -180 140 -180 {lab=OEA}
N 220 -210 220 -230 {lab=VDD}
N 220 -150 220 -130 {lab=PG}
N 520 -280 620 -280 {lab=VDD}
N 480 -280 440 -280 {lab=OEA_N}
N 520 -180 620 -180 {lab=VDD}
N 520 -80 620 -80 {lab=VSS}
N 480 -180 480 -80 {lab=S}
N 480 -130 440 -130 {lab=S}
N 520 -310 520 -330 {lab=VDD}
N 520 -250 520 -210 {lab=Y1}
N 520 -150 520 -110 {lab=NG}
N 520 -50 520 -30 {lab=VSS}
N 820 -80 920 -80 {lab=VSS}
N 780 -80 740 -80 {lab=OEA_N}
N 820 -110 820 -130 {lab=NG}
N 820 -50 820 -30 {lab=VSS}
N 1120 -180 1220 -180 {lab=VDD}
N 1080 -180 1040 -180 {lab=PG}
N 1120 -80 1220 -80 {lab=VSS}
N 1080 -80 1040 -80 {lab=NG}
N 1120 -210 1120 -230 {lab=VDD}
N 1120 -150 1120 -110 {lab=QA}
N 1120 -50 1120 -30 {lab=VSS}
N 1420 -180 1520 -180 {lab=VDD}
N 1380 -180 1340 -180 {lab=PG}
N 1420 -80 1520 -80 {lab=VSS}
N 1380 -80 1340 -80 {lab=NG}
N 1420 -210 1420 -230 {lab=VDD}
N 1420 -150 1420 -110 {lab=QA}
N 1420 -50 1420 -30 {lab=VSS}
N 1720 -180 1820 -180 {lab=VDD}
N 1680 -180 1640 -180 {lab=PG}
N 1720 -210 1720 -230 {lab=VDD}
N 1720 -150 1720 -130 {lab=QA}
N 2020 -180 2120 -180 {lab=VDD}
N 1980 -180 1940 -180 {lab=PG}
N 2020 -210 2020 -230 {lab=VDD}
N 2020 -150 2020 -130 {lab=QA}
C {devices/iopin.sym} -1020 -330 0 0 {name=p1 lab=RBLA}
C {devices/iopin.sym} -1020 -300 0 0 {name=p2 lab=RBLB}
C {devices/opin.sym} -1000 -270 0 0 {name=p3 lab=QA}
C {devices/ipin.sym} -1060 -240 0 0 {name=p4 lab=PCA_N}
C {devices/ipin.sym} -1060 -210 0 0 {name=p5 lab=OEA}
C {devices/ipin.sym} -1060 -180 0 0 {name=p6 lab=OEA_N}
C {devices/iopin.sym} -1020 -150 0 0 {name=p7 lab=WBL}
C {devices/iopin.sym} -1020 -120 0 0 {name=p8 lab=WBLB}
C {devices/iopin.sym} -1020 -90 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -1020 -60 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -700 -180 0 0 {name=M_precharge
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
C {devices/lab_pin.sym} -580 -180 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -760 -180 0 0 {name=l2 lab=PCA_N}
C {devices/lab_pin.sym} -680 -230 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -680 -130 0 1 {name=l4 lab=RBLA}
C {sky130_fd_pr/pfet_01v8.sym} -400 -180 0 0 {name=M_sense_p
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
C {devices/lab_pin.sym} -280 -180 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -80 0 0 {name=M_sense_n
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
C {devices/lab_pin.sym} -280 -80 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -460 -130 0 0 {name=l7 lab=RBLA}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l9 lab=S}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -180 0 0 {name=M_nand_sense_p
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
C {devices/lab_pin.sym} 20 -180 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 -80 0 0 {name=M_nand_sense_n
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
C {devices/lab_pin.sym} 20 -80 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 20 0 0 {name=M_nand_enable_n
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
C {devices/lab_pin.sym} 20 20 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} -160 20 0 0 {name=l14 lab=OEA}
C {devices/lab_pin.sym} -160 -130 0 0 {name=l15 lab=S}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l17 lab=PG}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l18 lab=X1}
C {devices/lab_pin.sym} -80 70 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=M_nand_enable_p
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
C {devices/lab_pin.sym} 320 -180 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 140 -180 0 0 {name=l21 lab=OEA}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l23 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 500 -280 0 0 {name=M_nor_enable_p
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
C {devices/lab_pin.sym} 620 -280 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 440 -280 0 0 {name=l25 lab=OEA_N}
C {sky130_fd_pr/pfet_01v8.sym} 500 -180 0 0 {name=M_nor_sense_p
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
C {devices/lab_pin.sym} 620 -180 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=M_nor_sense_n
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
C {devices/lab_pin.sym} 620 -80 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l28 lab=S}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l30 lab=Y1}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l31 lab=NG}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=M_nor_enable_n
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
C {devices/lab_pin.sym} 920 -80 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 740 -80 0 0 {name=l34 lab=OEA_N}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l35 lab=NG}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -180 0 0 {name=M_out_p1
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
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1040 -180 0 0 {name=l38 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -80 0 0 {name=M_out_n1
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
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1040 -80 0 0 {name=l40 lab=NG}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l42 lab=QA}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -180 0 0 {name=M_out_p2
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
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1340 -180 0 0 {name=l45 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -80 0 0 {name=M_out_n2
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
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1340 -80 0 0 {name=l47 lab=NG}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l49 lab=QA}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -700 -300 0 0 {name=M_keeper
W=0.42
L=1.0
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
C {devices/lab_pin.sym} -680 -330 0 1 {name=lk1 lab=VDD}
C {devices/lab_pin.sym} -680 -300 0 1 {name=lk2 lab=VDD}
C {devices/lab_pin.sym} -720 -300 0 0 {name=lk3 lab=S}
C {devices/lab_pin.sym} -680 -270 0 1 {name=lk4 lab=RBLA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -180 0 0 {name=M_out_p3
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
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1640 -180 0 0 {name=l52 lab=PG}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l54 lab=QA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -180 0 0 {name=M_out_p4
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
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1940 -180 0 0 {name=l56 lab=PG}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l58 lab=QA}
