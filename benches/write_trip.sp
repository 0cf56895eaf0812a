Write trip of rf_bitcell

* Supplies, wordline and read ports
vdd vdd 0 {vdd}
vss vss 0 0
vwwl wwl 0 {vdd}
vrwla rwla 0 0
vrwlb rwlb 0 0
vrbla rbla 0 {vdd}
vrblb rblb 0 {vdd}

* Ramp WBL with Q = 1 stored, then WBLB with QB = 1 stored
* Each ramp takes 200 ns, slow enough that the flip delay lowers the trip by
* only a few mV.
vwbl wbl 0 pwl(0 {vdd} 5n {vdd} 205n 0 208n 0 209n {vdd})
vwblb wblb 0 pwl(0 {vdd} 217n {vdd} 417n 0 420n 0 421n {vdd})

xdut wbl wblb rbla rblb wwl rwla rwlb vdd vss rf_bitcell

* State preset
* Under ngbehavior=hsa ngspice solves every DC sweep point afresh and loses the
* stored state, so the ramps are transient. The switches force Q and QB before
* each ramp because .ic would set only the first, and so the QB side never
* depends on the Q side having written.
vpreset preset 0 pwl(0 1 2n 1 2.1n 0 212n 0 212.1n 1 214n 1 214.1n 0)
vset_q set_q 0 pwl(0 {vdd} 210n {vdd} 210.1n 0)
vset_qb set_qb 0 pwl(0 0 210n 0 210.1n {vdd})
spreset_q xdut.q set_q preset 0 preset_switch
spreset_qb xdut.qb set_qb preset 0 preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=1 roff=1e12

.control
set wr_vecnames
set wr_singlescale
tran 0.1n 422n 0 0.1n
wrdata write_trip.dat v(wbl) v(wblb) v(xdut.q) v(xdut.qb)
.endc

.end
