Stage delay of the project's small inverter at tt

* Run with plain ngspice from the project root (ngspice -b benches/stage_delay.sp).
* Two chains of inverters (nfet 0.42/0.15, pfet 0.42/0.18) are driven by one edge,
* one with each stage loading the next alone and one with every stage loading four
* copies of itself. The third stage of each chain is timed, so that its input edge
* is a real one. With d = tau (h + p), the two delays give tau and the parasitic
* delay p that the stage-effort estimate of the decoder uses. A lone inverter whose
* input is charged from a source gives the input capacitance of the reference stage.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

.subckt inverter in out vdd
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
.ends

vdd vdd 0 {vdd}
vin in 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)

* fanout of one
x1a in a1 vdd inverter
x2a a1 a2 vdd inverter
x3a a2 a3 vdd inverter
x4a a3 a4 vdd inverter
x5a a4 a5 vdd inverter

* fanout of four, with three extra loads on every timed node
x1b in b1 vdd inverter
x2b b1 b2 vdd inverter
x2b1 b1 d21 vdd inverter
x2b2 b1 d22 vdd inverter
x2b3 b1 d23 vdd inverter
x3b b2 b3 vdd inverter
x3b1 b2 d31 vdd inverter
x3b2 b2 d32 vdd inverter
x3b3 b2 d33 vdd inverter
x4b b3 b4 vdd inverter
x4b1 b3 d41 vdd inverter
x4b2 b3 d42 vdd inverter
x4b3 b3 d43 vdd inverter
x5b b4 b5 vdd inverter
x5b1 b4 d51 vdd inverter
x5b2 b4 d52 vdd inverter
x5b3 b4 d53 vdd inverter
x6b b5 b6 vdd inverter
x6b1 b5 d61 vdd inverter
x6b2 b5 d62 vdd inverter
x6b3 b5 d63 vdd inverter

* input capacitance
vgate gate 0 pwl(0 0 1n 0 1.1n {vdd})
xgate gate gate_out vdd inverter

.control
tran 1p 11n
meas tran one_rise trig v(a2) val=0.9 fall=1 targ v(a3) val=0.9 rise=1
meas tran one_fall trig v(a2) val=0.9 rise=1 targ v(a3) val=0.9 fall=1
meas tran four_rise trig v(b2) val=0.9 fall=1 targ v(b3) val=0.9 rise=1
meas tran four_fall trig v(b2) val=0.9 rise=1 targ v(b3) val=0.9 fall=1
let fo1_ps = 1e12 * (one_rise + one_fall) / 2
let fo4_ps = 1e12 * (four_rise + four_fall) / 2
let tau_ps = (fo4_ps - fo1_ps) / 3
let parasitic = fo1_ps / tau_ps - 1
meas tran gate_charge integ i(vgate) from=0.9n to=3n
let cin_ff = -1e15 * gate_charge / v(vdd)[0]
print fo1_ps fo4_ps tau_ps parasitic
print cin_ff
.endc

.end
