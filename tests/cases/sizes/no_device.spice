* no devices
.subckt empty A
.ends
