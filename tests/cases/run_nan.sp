* Runner figures: a difference of two overflows, which ngspice prints as nan
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

.param vdd=1.2

vin in 0 dc {vdd}
rtop in out 1k
rbottom out 0 1k

.control
op
let ratio = v(out) / v(in)
print ratio
let huge = exp(1000)
let spread = huge - huge
print spread
.endc
.end
