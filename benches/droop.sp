Read bitline droop of rf_slice_8

* Supply and write port at rest
* LAT is high at the operating point, so the input latch settles on MD = 0 and
* holds it from 1 ns on. Every write wordline stays low.
vdd vdd 0 {vdd}
vss vss 0 0
vmd md 0 0
vy y 0 0
vrfs rfs 0 {vdd}
vrfs_n rfs_n 0 0
vlat lat 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vlat_n lat_n 0 pwl(0 0 1n 0 1.1n {vdd})

* Precharge from 0 to 3 ns and from 25 to 28 ns
vpca pca_n 0 pwl(0 0 3n 0 3.1n {vdd} 25n {vdd} 25.1n 0 28n 0 28.1n {vdd})
vpcb pcb_n 0 pwl(0 0 3n 0 3.1n {vdd} 25n {vdd} 25.1n 0 28n 0 28.1n {vdd})

* Evaluates of 20 ns, port A's from 4 to 24 ns and port B's from 29 to 49 ns
* Word 0 stores 0 and words 1 to 7 store 1. In the first evaluate port A reads
* word 0 while port B reads word 7, so bitline B falls beside the floating
* bitline A. In the second the ports swap roles. rapidports.measure.droop holds
* these windows as EVALUATES_NS, so move both together.
vrwla0 rwla0 0 pwl(0 0 4n 0 4.1n {vdd} 24n {vdd} 24.1n 0)
vrwlb7 rwlb7 0 pwl(0 0 4n 0 4.1n {vdd} 24n {vdd} 24.1n 0)
vrwlb0 rwlb0 0 pwl(0 0 29n 0 29.1n {vdd} 49n {vdd} 49.1n 0)
vrwla7 rwla7 0 pwl(0 0 29n 0 29.1n {vdd} 49n {vdd} 49.1n 0)
voe oe 0 pwl(0 0 4n 0 4.1n {vdd} 24n {vdd} 24.1n 0 29n 0 29.1n {vdd} 49n {vdd} 49.1n 0)
voe_n oe_n 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 24n 0 24.1n {vdd} 29n {vdd} 29.1n 0 49n 0 49.1n {vdd})

* Bus loads
cqa qa 0 50f
cqb qb 0 50f

xdut md y rfs rfs_n lat lat_n
+ 0 0 0 0 0 0 0 0
+ rwla0 0 0 0 0 0 0 rwla7
+ rwlb0 0 0 0 0 0 0 rwlb7
+ pca_n oe oe_n pcb_n oe oe_n qa qb vdd vss rf_slice_8

* Stored words
.ic v(xdut.xw0.q)=0 v(xdut.xw0.qb)={vdd}
.ic v(xdut.xw1.q)={vdd} v(xdut.xw1.qb)=0 v(xdut.xw2.q)={vdd} v(xdut.xw2.qb)=0
.ic v(xdut.xw3.q)={vdd} v(xdut.xw3.qb)=0 v(xdut.xw4.q)={vdd} v(xdut.xw4.qb)=0
.ic v(xdut.xw5.q)={vdd} v(xdut.xw5.qb)=0 v(xdut.xw6.q)={vdd} v(xdut.xw6.qb)=0
.ic v(xdut.xw7.q)={vdd} v(xdut.xw7.qb)=0

* Sense inverter sweeps
* A 1 mOhm resistor forces a bitline and a 1 POhm one leaves it free. The
* evaluate runs with both free, and each sweep forces one bitline while the
* other stays free. vsweep runs from 0 to 1 and the E sources scale it to vdd,
* because the dc command of a control block takes no parameters.
vsweep sweep 0 0
eforce force 0 sweep 0 {vdd}
rforce_a xdut.rbla force 1e15
rforce_b xdut.rblb force 1e15

.control
set wr_vecnames
set wr_singlescale
tran 10p 50n

* Write the bitlines and supply
* The post script takes each bitline's lowest point inside its port's evaluate,
* not its value at the end, because the keeper restores the bitline by then.
let bitline_a = v(xdut.rbla)
let bitline_b = v(xdut.rblb)
let supply = v(vdd)
wrdata droop.dat bitline_a bitline_b supply

* Sweep each sense inverter on its own bitline
alter rforce_a = 1e-3
dc vsweep 0 1 5e-3
let bitline = v(xdut.rbla)
let sense = v(xdut.xra.s)
wrdata trip_a.dat bitline sense
alter rforce_a = 1e15
alter rforce_b = 1e-3
dc vsweep 0 1 5e-3
let bitline = v(xdut.rblb)
let sense = v(xdut.xrb.s)
wrdata trip_b.dat bitline sense
.endc

.end
