* Runner figures: an AC gain echoed from a complex vector, whose echo shows only its real part
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

.param vdd=1.2

vin in 0 dc {vdd} ac 1
rseries in out 1k
cshunt out 0 100n

.control
op
let ratio = v(out) / v(in)
print ratio
ac lin 1 1k 1k
let gain = v(out)
echo "gain = $&gain"
.endc
.end
