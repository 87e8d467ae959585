* quad: conductance, self-admittance and third harmonic of one MOS-resistor quad
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../netlist/lsf_mosres_w0p42_l20_n13.spice
.include ../netlist/lsf_quad_w0p42_l20_n13.spice

.param vdd=1.2 vcm=0.9 vd=0.02 amplitude=0.14 fsig=10

xdut inp inn outp outn gd gc well well 0 lsf_quad_w0p42_l20_n13

* Outputs held at VCM, as on a virtual ground, and the wells on VCM as in the design
vwell well 0 {vcm}
vgd gd 0 0
vgc gc 0 0.125
vinp inp 0 dc {vcm+vd/2} sin({vcm} {amplitude/2} {fsig})
vinn inn 0 dc {vcm-vd/2} sin({vcm} {-amplitude/2} {fsig})
voutp outp 0 {vcm}
voutn outn 0 {vcm}

.control
let vcm = 0.9
let vd = 0.02
let delta = 0.01

* G = i_d / v_d against VC
dc vgc 0.05 1.2 0.025
let g = 1e9 * (i(voutp) - i(voutn)) / vd
meas dc g_50mv_ns find g at=0.05
meas dc g_100mv_ns find g at=0.1
meas dc g_125mv_ns find g at=0.125
meas dc g_200mv_ns find g at=0.2
meas dc g_300mv_ns find g at=0.3
meas dc g_400mv_ns find g at=0.4
meas dc g_600mv_ns find g at=0.6
meas dc g_max_ns max g

* Self-admittance gA + gB, outputs moved apart by 2 delta
let vhigh = vcm + delta
let vlow = vcm - delta
alter vinp dc = vcm
alter vinn dc = vcm
alter voutp dc = vhigh
alter voutn dc = vlow
dc vgc 0.05 1.2 0.025
let self = 1e9 * (i(voutn) - i(voutp)) / (2 * delta)
meas dc self_125mv_ns find self at=0.125
meas dc self_600mv_ns find self at=0.6
let self_ratio_125mv = self_125mv_ns / dc1.g_125mv_ns
print self_ratio_125mv
alter voutp dc = vcm
alter voutn dc = vcm

* Third harmonic over the second period
alter vgc dc = 0.125
tran 20u 0.2 0 20u
let idiff = i(voutp) - i(voutn)
let omega = 2 * pi * 10
let s1 = idiff * sin(omega * time)
let c1 = idiff * cos(omega * time)
let s3 = idiff * sin(3 * omega * time)
let c3 = idiff * cos(3 * omega * time)
meas tran a1 integ s1 from=0.1 to=0.2
meas tran b1 integ c1 from=0.1 to=0.2
meas tran a3 integ s3 from=0.1 to=0.2
meas tran b3 integ c3 from=0.1 to=0.2
let hd3_125mv_pct = 100 * sqrt(a3^2 + b3^2) / sqrt(a1^2 + b1^2)
print hd3_125mv_pct
.endc
.end
