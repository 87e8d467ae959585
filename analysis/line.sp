* line: conductance and distributed pole of one 13-segment resistor
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../netlist/lsf_mosres_w0p42_l20_n13.spice

* The wells sit on vwell, the design's choice, here VCM
.param vcm=0.9 vwell=0.9 flow=0.1 fprobe=1k
.csparam flow={flow}
.csparam fprobe={fprobe}

xline drive held gate well lsf_mosres_w0p42_l20_n13
vwell well 0 {vwell}
vgate gate 0 0
vdrive drive 0 dc {vcm} ac 1
vheld held 0 {vcm}

.control
* Conductance
ac lin 1 $&flow $&flow
let g = 1e9 * real(i(vheld))
echo "g_line_ns = $&g"
set gline = $&g

* Pole from the lag of y21
* The probe must sit well below the pole, where the lag is omega / wp.
ac lin 1 $&fprobe $&fprobe
let omega = 2 * pi * fprobe
let lag = -phase(i(vheld))
let wp = omega / tan(lag)
let lagdegrees = 180 * lag / pi
let cp = 1e3 * 6 * $gline / wp
echo "lag_line_deg = $&lagdegrees"
echo "wp_line_rad_s = $&wp"
echo "cp_line_pf = $&cp"
.endc
.end
