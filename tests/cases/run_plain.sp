* Runner figures: a ratio, a measure with its position, and an echoed value
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

.param vdd=1.2

vin in 0 dc {vdd} sin(0 0.1 1k)
rtop in out 1k
rbottom out 0 1k

.control
op
let ratio = v(out) / v(in)
print ratio
tran 10u 2m
meas tran peak_v max v(out)
echo "half_v = 0.6"
.endc
.end
