* ota_margins: study deck, never signed off. Each device group's VDS - VDSAT
* in lsf_ota as integrator A of the biquad with an ideal integrator B, at a
* given VC (the lock that bench/ota.sp finds at the corner), in mV
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../netlist/lsf_mosres_w0p42_l20_n13.spice
.include ../netlist/lsf_mosres_w0p42_l20_n9.spice
.include ../netlist/lsf_mosres_w0p42_l20_n6.spice
.include ../netlist/lsf_quad_w0p42_l20_n13.spice
.include ../netlist/lsf_quad_w0p42_l20_n9.spice
.include ../netlist/lsf_quad_w0p42_l20_n6.spice
.include ../netlist/lsf_capmim_c26_12_12_s28p7.spice
.include ../netlist/lsf_diffpair_w2p5_l20_f4.spice
.include ../netlist/lsf_mirror_n_w4_l16_a1_b2.spice
.include ../netlist/lsf_ota.spice

.param vdd=1.2 vcm=0.9 vwell=0.9 gain=1e5 ibias=0.25u vc=0.127
.csparam supply={vdd}
.csparam commonmode={vcm}
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

.include ../bench/biquad.inc
.include ../bench/oppoint.inc

.control
* One device of each group: the pair, the tail, a load, the driver, a sink,
* the feedback pair, its reference device, its tail and the diode CMC
let m_pair = 1000*(abs(@m.xota.xpair.xa1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xpair.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "pair_margin_mv = $&m_pair"
let m_tail = 1000*(abs(@m.xota.xtail.xout1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xtail.xout1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "tail_margin_mv = $&m_tail"
let m_load = 1000*(abs(@m.xota.xloada1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xloada1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "load_margin_mv = $&m_load"
let m_driver = 1000*(abs(@m.xota.xdrivea.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xdrivea.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "driver_margin_mv = $&m_driver"
let m_sink = 1000*(abs(@m.xota.xsinka1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xsinka1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "sink_margin_mv = $&m_sink"
let m_cmpair = 1000*(abs(@m.xota.xcma.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xcma.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "cmpair_margin_mv = $&m_cmpair"
let m_cmref = 1000*(abs(@m.xota.xcmar.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xcmar.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "cmref_margin_mv = $&m_cmref"
let m_cmtail = 1000*(abs(@m.xota.xcmta.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xcmta.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "cmtail_margin_mv = $&m_cmtail"
let m_cmdiode = 1000*(abs(@m.xota.xcmd1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xcmd1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cmdiode_margin_mv = $&m_cmdiode"
let value = v(xota.su)
echo "startup_node_v = $&value"
.endc
.end
