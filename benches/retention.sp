Retention of rf_bitcell at a lowered supply

* Restore level
* The row sets vdd to the lowered supply, so the nominal supply is fixed here.
* The post script holds its own copy of this level and rejects a run whose
* restored supply differs from it.
.param vnom=1.8

* Supply
* Each phase presets the state at vnom, lowers the supply to vdd in 10 us,
* holds it for 1 ms and restores vnom in 10 us. A 100 ns restore can flip a
* cell that held its value, through the bitlines that follow the supply, and a
* weak cell can take tens of us to lose its value at vdd.
vsupply supply 0 pwl(0 {vnom} 1u {vnom} 11u {vdd} 1011u {vdd} 1021u {vnom}
+ 1031u {vnom} 1041u {vdd} 2041u {vdd} 2051u {vnom})
vss vss 0 0

* Standby cell with bitlines at the supply and wordlines low
xdut supply supply supply supply vss vss vss supply vss rf_bitcell

* State preset
* Q = 1 is forced before the first phase and Q = 0 before the second, both on
* the same instance and so on the same mismatch sample.
vpreset preset 0 pwl(0 1 2n 1 2.1n 0 1027u 0 1027.0001u 1 1027.01u 1 1027.0101u 0)
vset_q set_q 0 pwl(0 {vnom} 1026u {vnom} 1026.0001u 0)
vset_qb set_qb 0 pwl(0 0 1026u 0 1026.0001u {vnom})
spreset_q xdut.q set_q preset 0 preset_switch
spreset_qb xdut.qb set_qb preset 0 preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=1 roff=1e12

.control
set wr_vecnames
set wr_singlescale
tran 1n 2056u 0 1u
set results = $curplot
let margin_one = 1000*(v(xdut.q) - v(xdut.qb))
let margin_zero = -margin_one

* Print the margins at the end of each hold and after each restore
meas tran held_one_mv find margin_one at=1010u
meas tran kept_one_mv find margin_one at=1025u
meas tran held_zero_mv find margin_zero at=2040u
meas tran kept_zero_mv find margin_zero at=2055u

* Sample the restored cell
meas tran one_supply find v(supply) at=1025u
meas tran one_q find v(xdut.q) at=1025u
meas tran one_qb find v(xdut.qb) at=1025u
meas tran zero_supply find v(supply) at=2055u
meas tran zero_q find v(xdut.q) at=2055u
meas tran zero_qb find v(xdut.qb) at=2055u

* Write one row for each stored value
* The first vector of a new plot becomes its scale, so stored leads every row.
* A failed measure leaves its vector undefined and wrdata then writes no file.
setplot new
compose stored values 1 0
compose supply values {$results}.one_supply {$results}.zero_supply
compose q values {$results}.one_q {$results}.zero_q
compose qb values {$results}.one_qb {$results}.zero_qb
wrdata restored.dat supply q qb
.endc

.end
