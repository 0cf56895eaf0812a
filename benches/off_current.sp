Off current of single kit devices at ff 1.98 V 125 C

* Run with plain ngspice from the project root (ngspice -b benches/off_current.sp),
* because it holds no cell of the project for signoff to supply.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.param vdd=1.98

* Each device has its gate and source at the off level and its drain across the
* whole supply, so its drain current is the leakage that an off device of that
* size adds to the standby current.
vdd vdd 0 {vdd}
vnmos_d nd 0 {vdd}
vpmos_d pd 0 0
xn42 nd 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vn70 nd70 0 {vdd}
xn70 nd70 0 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
vn84 nd84 0 {vdd}
xn84 nd84 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xp42 pd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
vp80 pd80 0 0
xp80 pd80 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.18

* The same pfet with the drain and source junctions of a drawn wordline driver
vp80d pd80d 0 0
xp80d pd80d vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.18 ad=0.316 pd=2.39 as=0.2 ps=1.3

.control
op
let n42_na = -1e9 * i(vnmos_d)
let n70_na = -1e9 * i(vn70)
let n84_na = -1e9 * i(vn84)
let p42_na = 1e9 * i(vpmos_d)
let p80_na = 1e9 * i(vp80)
let p80_drawn_na = 1e9 * i(vp80d)
print n42_na n70_na n84_na p42_na p80_na p80_drawn_na
.endc

.end
