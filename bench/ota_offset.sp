* ota_offset: input offset of lsf_ota as integrator A, loaded, at a fixed VC
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../netlist/lsf_mosres_w0p42_l20_n13.spice
.include ../netlist/lsf_mosres_w0p42_l20_n9.spice
.include ../netlist/lsf_mosres_w0p42_l20_n6.spice
.include ../netlist/lsf_quad_w0p42_l20_n13.spice
.include ../netlist/lsf_quad_w0p42_l20_n9.spice
.include ../netlist/lsf_quad_w0p42_l20_n6.spice
.include ../netlist/lsf_capmim_c26_12_12_s28p7.spice
.include ../netlist/lsf_mirror_n_w4_l16_a1_b2.spice
.include ../netlist/lsf_diffpair_w2p5_l20_f4.spice
.include ../netlist/lsf_ota.spice

.param vdd=1.2 vcm=0.9 vwell=0.9 ibias=0.25u gain=1e5 vc=0.13
.csparam supply={vdd}
.csparam commonmode={vcm}
.option reltol=1e-5 abstol=1e-15 vntol=1e-9
* 1 TOhm from every node to ground: in one mismatch sample at tt 0 C the
* gmin stepping of a supply sweep drove the nulling resistor's node, which
* has no other DC path, so far that the kit's resistor model failed. It
* moves the offset by under 0.1 uV.
.option rshunt=1e12

.include ../bench/biquad.inc
.include ../bench/oppoint.inc

.control
* Input offset: the differential input at which the OTA's differential
* output would be zero, sign turned round, so Vos = Vout / A - Vin at the
* checked operating point. A is the loaded gain at 0.1 Hz, where C1 is open.
let value = v(aoutp) - v(aoutn)
set output = $&value
let value = v(otainp) - v(otainn)
set input = $&value
alter vinjectp ac = 1
ac lin 1 0.1 0.1
let value = 1 / real((v(otainp) - v(otainn)) / (v(aoutp) - v(aoutn)))
set loaded = $&value
let value = 1e3 * ($output / $loaded - $input)
echo "offset_mv = $&value"
let value = 1e3 * $output
echo "output_offset_mv = $&value"
.endc
.end
