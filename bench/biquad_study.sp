* biquad_study: notch depth with the 10 Hz signal present at the design point, real quads and array, ideal amplifiers
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../netlist/lsf_mosres_w0p42_l20_n13.spice
.include ../netlist/lsf_mosres_w0p42_l20_n9.spice
.include ../netlist/lsf_mosres_w0p42_l20_n6.spice
.include ../netlist/lsf_quad_w0p42_l20_n13.spice
.include ../netlist/lsf_quad_w0p42_l20_n9.spice
.include ../netlist/lsf_quad_w0p42_l20_n6.spice
.include ../netlist/lsf_capmim_c26_12_12_s28p7.spice

* signal, pilot and the small pilot of the small-signal run are differential
* peak-to-peak amplitudes at the input
.param vdd=1.2 vcm=0.9 vwell=0.9 ccomp_ff=0 gain=1e5
.param signal=0.2 pilot=0.1 small=0.01 fsignal=10 fpilot=100
.csparam signal={signal}
.csparam pilot={pilot}
.csparam small={small}
.csparam vcm={vcm}
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

* Integrator A scaled by k = 6/13: G12 of 6 segments, C1 of 26 units
xg12 aoutp aoutn bsump bsumn gd gc well vdd 0 lsf_quad_w0p42_l20_n6
xarray aoutp asump aoutn asumn outp bsump outn bsumn inp bsump inn bsumn 0 lsf_capmim_c26_12_12_s28p7

.include biquad_study.inc
.end
