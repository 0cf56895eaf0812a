Hold SNM of rf_bitcell

* Supplies and idle ports
vdd vdd 0 {vdd}
vss vss 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbla rbla 0 {vdd}
vrblb rblb 0 {vdd}
vwwl wwl 0 0
vrwla rwla 0 0
vrwlb rwlb 0 0

xdut wbl wblb rbla rblb wwl rwla rwlb vdd vss rf_bitcell

* Loop breakers
* A 1 mOhm resistor forces its node and a 1 POhm one releases it. Swapping the
* two between the sweeps keeps both half curves on the same mismatch sample.
* vsweep runs from 0 to 1 and the E sources scale it to vdd, because the dc
* command of a control block takes no parameters.
vsweep sweep 0 0
eforce_q force_q 0 sweep 0 {vdd}
rforce_q xdut.q force_q 1e-3
eforce_qb force_qb 0 sweep 0 {vdd}
rforce_qb xdut.qb force_qb 1e15

.control
set wr_vecnames
set wr_singlescale

* Sweep Q and read QB
dc vsweep 0 1 1e-3
wrdata force_q.dat v(xdut.q) v(xdut.qb)

* Sweep QB and read Q
alter rforce_q = 1e15
alter rforce_qb = 1e-3
dc vsweep 0 1 1e-3
wrdata force_qb.dat v(xdut.q) v(xdut.qb)
.endc

.end
