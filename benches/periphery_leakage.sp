Standby current of rf_decoder_8 and rf_control

* Both clocks and rfen are low, rw, rfs and every address bit at 0. The decoder
* and the control cell each have a supply source of their own, so each current
* is read apart. Every node of both cells is driven, so the operating point is
* the standby state.
vss vss 0 0
vclk1 clk1 0 0
vclk2 clk2 0 0
vrfen rfen 0 0
vrw rw 0 0
vrfs rfs 0 0
va0 ada0 0 0
va1 ada1 0 0
va2 ada2 0 0
vb0 adb0 0 0
vb1 adb1 0 0
vb2 adb2 0 0
vdecoder vdd_decoder 0 {vdd}
vcontrol vdd_control 0 {vdd}

xctl clk1 clk2 rfen rw rfs lat lat_n sel sel_n ren wen clk2b
+ pca_n oea oea_n pcb_n oeb oeb_n vdd_control vss rf_control
xdec ada0 ada1 ada2 adb0 adb1 adb2 ren wen clk2b
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7
+ sel sel_n lat lat_n vdd_decoder vss rf_decoder_8

.control
op
let decoder_leakage_na = -1e9 * i(vdecoder)
let control_leakage_na = -1e9 * i(vcontrol)
print decoder_leakage_na control_leakage_na
.endc

.end
