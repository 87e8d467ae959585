* driver_vdsat: VDSAT of lsf_ota's output driver alone at its 0.75 uA, drain on VCM
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.2 vcm=0.9 current=0.75u
.csparam target={current}
vdd vdd 0 {vdd}
vgate gate 0 {vdd - 0.4}
vdrain drain 0 {vcm}
xdrive drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=6
.control
dc vgate 0.3 1.2 0.0005
let current = abs(i(vdrain))
meas dc gate when current=target fall=1
alter vgate dc = gate
op
let value = @m.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "driver_vdsat_v = $&value"
let value = abs(i(vdrain))
echo "driver_current_a = $&value"
.endc
.end
