Wordline loads of rf_array_8x8

* Each wordline source charges its line from 0 to the supply in 100 ps, and the
* charge it delivers over the supply is the load that a decoder driver sees. Word 0
* stores 1 in every bit, so its read stacks conduct below the wordline gates, which
* is the larger of their two loads. Every other control line is held off.
vdd vdd 0 {vdd}
vss vss 0 0
vrwla rwla0 0 pwl(0 0 1n 0 1.1n {vdd})
vwwl wwl0 0 pwl(0 0 5n 0 5.1n {vdd})
xdut 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 wwl0 0 0 0
+ 0 0 0 0 rwla0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 vdd 0 vdd vdd
+ 0 vdd qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb0 qb1
+ qb2 qb3 qb4 qb5 qb6 qb7 vdd vss rf_array_8x8
.ic v(xdut.xs0.xw0.q)={vdd} v(xdut.xs0.xw0.qb)=0 v(xdut.xs1.xw0.q)={vdd} v(xdut.xs1.xw0.qb)=0
.ic v(xdut.xs2.xw0.q)={vdd} v(xdut.xs2.xw0.qb)=0 v(xdut.xs3.xw0.q)={vdd} v(xdut.xs3.xw0.qb)=0
.ic v(xdut.xs4.xw0.q)={vdd} v(xdut.xs4.xw0.qb)=0 v(xdut.xs5.xw0.q)={vdd} v(xdut.xs5.xw0.qb)=0
.ic v(xdut.xs6.xw0.q)={vdd} v(xdut.xs6.xw0.qb)=0 v(xdut.xs7.xw0.q)={vdd} v(xdut.xs7.xw0.qb)=0

.control
tran 1p 8n
let supply = v(vdd)[0]
meas tran read_charge integ i(vrwla) from=0.9n to=3n
meas tran write_charge integ i(vwwl) from=4.9n to=7n
let rwl_load_ff = -1e15 * read_charge / supply
let wwl_load_ff = -1e15 * write_charge / supply
print rwl_load_ff wwl_load_ff
.endc

.end
