* biquad_study_plan: the study of biquad_study.sp on the plan's elements, for comparison
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../netlist/lsf_mosres_w0p42_l20_n13.spice
.include ../netlist/lsf_mosres_w0p42_l20_n9.spice
.include ../netlist/lsf_quad_w0p42_l20_n13.spice
.include ../netlist/lsf_quad_w0p42_l20_n9.spice

* signal, pilot and the small pilot of the small-signal run are differential
* peak-to-peak amplitudes at the input
.param vdd=1.2 vcm=0.9 vwell=1.2 ccomp_ff=46.9 gain=1e5
.param signal=0.2 pilot=0.1 small=0.01 fsignal=10 fpilot=100
.csparam signal={signal}
.csparam pilot={pilot}
.csparam small={small}
.csparam vcm={vcm}
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

* G12 of 13 segments and every capacitor of 12 units, the plan's array,
* which is no longer built, written out of kit units
xg12 aoutp aoutn bsump bsumn gd gc well vdd 0 lsf_quad_w0p42_l20_n13
.subckt twelve_units top bottom
XU1 top bottom sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XU2 top bottom sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XU3 top bottom sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XU4 top bottom sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XU5 top bottom sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XU6 top bottom sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XU7 top bottom sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XU8 top bottom sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XU9 top bottom sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XU10 top bottom sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XU11 top bottom sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XU12 top bottom sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
.ends
xc1p asump aoutp twelve_units
xc1n asumn aoutn twelve_units
xc2p bsump outp twelve_units
xc2n bsumn outn twelve_units
xcfp bsump inp twelve_units
xcfn bsumn inn twelve_units

.include biquad_study.inc
.end
