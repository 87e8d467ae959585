* Overdrive of the first cross device of a 13-segment quad at the tt, 27 C lock, from its operating point
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../../netlist/lsf_mosres_w0p42_l20_n13.spice
.include ../../netlist/lsf_quad_w0p42_l20_n13.spice

.param vcm=0.9 vc=0.1267

* Inputs and outputs at VCM, the wells on VCM, as in the design
xquad inp inn outp outn 0 gc well well 0 lsf_quad_w0p42_l20_n13
vgc gc 0 {vc}
vwell well 0 {vcm}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
voutp outp 0 {vcm}
voutn outn 0 {vcm}

.control
op
let overdrive = abs(@m.xquad.xcp.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xquad.xcp.xm1.msky130_fd_pr__pfet_01v8_lvt[vth])
echo "cross_overdrive_v = $&overdrive"
.endc
.end
