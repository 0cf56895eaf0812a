Read delay of rf_slice_8 from its wordlines

* Supply and write port at rest
vdd vdd 0 {vdd}
vss vss 0 0
vmd md 0 0
vy y 0 0
vrfs rfs 0 {vdd}
vrfs_n rfs_n 0 0
vlat lat 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vlat_n lat_n 0 pwl(0 0 1n 0 1.1n {vdd})

* Two cycles of the block's timing, clk1 from 0 to 3 ns and clk2 from 4 to 8 ns
* The wordlines and output enables follow clk2 directly, with no decoder.
* Word 0 stores 1 and word 7 stores 0. In the first cycle port A reads word 0
* and port B word 7, and in the second the ports swap.
vpc pc_n 0 pwl(0 0 3n 0 3.1n {vdd} 10n {vdd} 10.1n 0 13n 0 13.1n {vdd})
vrwla0 rwla0 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0)
vrwlb7 rwlb7 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0)
vrwla7 rwla7 0 pwl(0 0 14n 0 14.1n {vdd} 18n {vdd} 18.1n 0)
vrwlb0 rwlb0 0 pwl(0 0 14n 0 14.1n {vdd} 18n {vdd} 18.1n 0)
voe oe 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0 14n 0 14.1n {vdd} 18n {vdd} 18.1n 0)
voe_n oe_n 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 8n 0 8.1n {vdd} 14n {vdd} 14.1n 0 18n 0 18.1n {vdd})

* Bus loads, each starting at the opposite of its first read
cqa qa 0 50f
cqb qb 0 50f
.ic v(qa)=0 v(qb)={vdd}

xdut md y rfs rfs_n lat lat_n
+ 0 0 0 0 0 0 0 0
+ rwla0 0 0 0 0 0 0 rwla7
+ rwlb0 0 0 0 0 0 0 rwlb7
+ pc_n oe oe_n pc_n oe oe_n qa qb vdd vss rf_slice_8

* Stored words
.ic v(xdut.xw0.q)={vdd} v(xdut.xw0.qb)=0 v(xdut.xw7.q)=0 v(xdut.xw7.qb)={vdd}

.control
tran 5p 20n
let supply = v(vdd)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply

* Wordline at 50% to the output past 90% (read 1) or 10% (read 0)
meas tran delay_a1 trig v(rwla0) val=$&half rise=1 targ v(qa) val=$&high rise=1
meas tran delay_b0 trig v(rwlb7) val=$&half rise=1 targ v(qb) val=$&low fall=1
meas tran delay_a0 trig v(rwla7) val=$&half rise=1 targ v(qa) val=$&low fall=1
meas tran delay_b1 trig v(rwlb0) val=$&half rise=1 targ v(qb) val=$&high rise=1
let a_read1_ns = delay_a1 * 1e9
let a_read0_ns = delay_a0 * 1e9
let b_read1_ns = delay_b1 * 1e9
let b_read0_ns = delay_b0 * 1e9
print a_read1_ns a_read0_ns b_read1_ns b_read0_ns
.endc

.end
