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
* supply sweep's gmin stepping drove the nulling resistor's node, which has
* no other DC path, so far that the kit's resistor model failed. It moves the
* offset by under 0.1 uV.
.option rshunt=1e12

* The offset hardly moves with VC, so the deck holds VC at 0.13 V, near
* the lock at every corner, and needs no lock of its own
vdd vdd 0 {vdd}
vwell well 0 {vwell}
vcm cm 0 {vcm}
ibias vdd ibias {ibias}
vgd gd 0 0
vgc gc 0 {vc}
vinput common 0 {vcm}
vinp inp common 0
vinn common inn 0

* Integrator A: lsf_ota with Gin and G21 crossed, C1 from each output to its
* own virtual ground. vsense in series with the OTA's INP carries the AC
* drive that gives the OTA's loaded gain.
xgin inn inp asump asumn gd gc well vdd 0 lsf_quad_w0p42_l20_n13
xg21 outn outp asump asumn gd gc well vdd 0 lsf_quad_w0p42_l20_n13
vsense sensed asumn dc 0 ac 0
xota sensed asump aoutp aoutn cm ibias vdd 0 lsf_ota
xarray aoutp asump aoutn asumn outp bsump outn bsumn inp bsump inn bsumn 0 lsf_capmim_c26_12_12_s28p7

* Integrator B: G12 and GQ straight, Cf from the input, an ideal amplifier
* with its outputs held at VCM
xg12 aoutp aoutn bsump bsumn gd gc well vdd 0 lsf_quad_w0p42_l20_n6
xgq outp outn bsump bsumn gd gc well vdd 0 lsf_quad_w0p42_l20_n9
eoutp outp cm bsump bsumn {-gain / 2}
eoutn outn cm bsump bsumn {gain / 2}

* Starting guess for every operating point, the OTA's inner nodes taken
* from the supply sweep at the start of the control block
.param guessfirst={vdd - 0.45} guessfeedback={vdd - 0.5} guessreference={vdd - 0.5}
+ guessstartup={vdd - 0.4} guesstail=0.35 guesstails=0.3 guessbias=0.5
.nodeset v(asump)={vcm} v(asumn)={vcm} v(sensed)={vcm} v(aoutp)={vcm} v(aoutn)={vcm} v(bsump)={vcm} v(bsumn)={vcm}
+ v(xota.x1a)={guessfirst} v(xota.x1b)={guessfirst} v(xota.za)={guessfirst} v(xota.zb)={guessfirst}
+ v(xota.cmc)={guessfeedback} v(xota.cmr)={guessreference} v(xota.pb)={guessstartup} v(xota.su)=0
+ v(xota.tail)={guesstail} v(xota.tca)={guesstails} v(xota.tcb)={guesstails} v(ibias)={guessbias}
+ v(xgin.xdp.s1)={vcm} v(xgin.xdp.s2)={vcm} v(xgin.xdp.s3)={vcm} v(xgin.xdp.s4)={vcm} v(xgin.xdp.s5)={vcm} v(xgin.xdp.s6)={vcm} v(xgin.xdp.s7)={vcm} v(xgin.xdp.s8)={vcm} v(xgin.xdp.s9)={vcm} v(xgin.xdp.s10)={vcm} v(xgin.xdp.s11)={vcm} v(xgin.xdp.s12)={vcm}
+ v(xgin.xcp.s1)={vcm} v(xgin.xcp.s2)={vcm} v(xgin.xcp.s3)={vcm} v(xgin.xcp.s4)={vcm} v(xgin.xcp.s5)={vcm} v(xgin.xcp.s6)={vcm} v(xgin.xcp.s7)={vcm} v(xgin.xcp.s8)={vcm} v(xgin.xcp.s9)={vcm} v(xgin.xcp.s10)={vcm} v(xgin.xcp.s11)={vcm} v(xgin.xcp.s12)={vcm}
+ v(xgin.xcn.s1)={vcm} v(xgin.xcn.s2)={vcm} v(xgin.xcn.s3)={vcm} v(xgin.xcn.s4)={vcm} v(xgin.xcn.s5)={vcm} v(xgin.xcn.s6)={vcm} v(xgin.xcn.s7)={vcm} v(xgin.xcn.s8)={vcm} v(xgin.xcn.s9)={vcm} v(xgin.xcn.s10)={vcm} v(xgin.xcn.s11)={vcm} v(xgin.xcn.s12)={vcm}
+ v(xgin.xdn.s1)={vcm} v(xgin.xdn.s2)={vcm} v(xgin.xdn.s3)={vcm} v(xgin.xdn.s4)={vcm} v(xgin.xdn.s5)={vcm} v(xgin.xdn.s6)={vcm} v(xgin.xdn.s7)={vcm} v(xgin.xdn.s8)={vcm} v(xgin.xdn.s9)={vcm} v(xgin.xdn.s10)={vcm} v(xgin.xdn.s11)={vcm} v(xgin.xdn.s12)={vcm}
+ v(xg21.xdp.s1)={vcm} v(xg21.xdp.s2)={vcm} v(xg21.xdp.s3)={vcm} v(xg21.xdp.s4)={vcm} v(xg21.xdp.s5)={vcm} v(xg21.xdp.s6)={vcm} v(xg21.xdp.s7)={vcm} v(xg21.xdp.s8)={vcm} v(xg21.xdp.s9)={vcm} v(xg21.xdp.s10)={vcm} v(xg21.xdp.s11)={vcm} v(xg21.xdp.s12)={vcm}
+ v(xg21.xcp.s1)={vcm} v(xg21.xcp.s2)={vcm} v(xg21.xcp.s3)={vcm} v(xg21.xcp.s4)={vcm} v(xg21.xcp.s5)={vcm} v(xg21.xcp.s6)={vcm} v(xg21.xcp.s7)={vcm} v(xg21.xcp.s8)={vcm} v(xg21.xcp.s9)={vcm} v(xg21.xcp.s10)={vcm} v(xg21.xcp.s11)={vcm} v(xg21.xcp.s12)={vcm}
+ v(xg21.xcn.s1)={vcm} v(xg21.xcn.s2)={vcm} v(xg21.xcn.s3)={vcm} v(xg21.xcn.s4)={vcm} v(xg21.xcn.s5)={vcm} v(xg21.xcn.s6)={vcm} v(xg21.xcn.s7)={vcm} v(xg21.xcn.s8)={vcm} v(xg21.xcn.s9)={vcm} v(xg21.xcn.s10)={vcm} v(xg21.xcn.s11)={vcm} v(xg21.xcn.s12)={vcm}
+ v(xg21.xdn.s1)={vcm} v(xg21.xdn.s2)={vcm} v(xg21.xdn.s3)={vcm} v(xg21.xdn.s4)={vcm} v(xg21.xdn.s5)={vcm} v(xg21.xdn.s6)={vcm} v(xg21.xdn.s7)={vcm} v(xg21.xdn.s8)={vcm} v(xg21.xdn.s9)={vcm} v(xg21.xdn.s10)={vcm} v(xg21.xdn.s11)={vcm} v(xg21.xdn.s12)={vcm}
+ v(xg12.xdp.s1)={vcm} v(xg12.xdp.s2)={vcm} v(xg12.xdp.s3)={vcm} v(xg12.xdp.s4)={vcm} v(xg12.xdp.s5)={vcm}
+ v(xg12.xcp.s1)={vcm} v(xg12.xcp.s2)={vcm} v(xg12.xcp.s3)={vcm} v(xg12.xcp.s4)={vcm} v(xg12.xcp.s5)={vcm}
+ v(xg12.xcn.s1)={vcm} v(xg12.xcn.s2)={vcm} v(xg12.xcn.s3)={vcm} v(xg12.xcn.s4)={vcm} v(xg12.xcn.s5)={vcm}
+ v(xg12.xdn.s1)={vcm} v(xg12.xdn.s2)={vcm} v(xg12.xdn.s3)={vcm} v(xg12.xdn.s4)={vcm} v(xg12.xdn.s5)={vcm}
+ v(xgq.xdp.s1)={vcm} v(xgq.xdp.s2)={vcm} v(xgq.xdp.s3)={vcm} v(xgq.xdp.s4)={vcm} v(xgq.xdp.s5)={vcm} v(xgq.xdp.s6)={vcm} v(xgq.xdp.s7)={vcm} v(xgq.xdp.s8)={vcm}
+ v(xgq.xcp.s1)={vcm} v(xgq.xcp.s2)={vcm} v(xgq.xcp.s3)={vcm} v(xgq.xcp.s4)={vcm} v(xgq.xcp.s5)={vcm} v(xgq.xcp.s6)={vcm} v(xgq.xcp.s7)={vcm} v(xgq.xcp.s8)={vcm}
+ v(xgq.xcn.s1)={vcm} v(xgq.xcn.s2)={vcm} v(xgq.xcn.s3)={vcm} v(xgq.xcn.s4)={vcm} v(xgq.xcn.s5)={vcm} v(xgq.xcn.s6)={vcm} v(xgq.xcn.s7)={vcm} v(xgq.xcn.s8)={vcm}
+ v(xgq.xdn.s1)={vcm} v(xgq.xdn.s2)={vcm} v(xgq.xdn.s3)={vcm} v(xgq.xdn.s4)={vcm} v(xgq.xdn.s5)={vcm} v(xgq.xdn.s6)={vcm} v(xgq.xdn.s7)={vcm} v(xgq.xdn.s8)={vcm}

.control
* Starting guess. From its own start ngspice's Newton iteration fails on
* this circuit, and the gmin stepping it falls back on fails in turn at some
* lock voltages and corners. A sweep of the supply from 0 V, each step
* starting from the last, reaches the operating point instead, and its inner
* nodes become the guess for every later one.
dc vdd 0 $&supply 0.01
let last = length(v(aoutp)) - 1
let outputs = (v(aoutp)[last] + v(aoutn)[last]) / 2 - commonmode
if abs(outputs) > 0.05
  echo "error: the supply sweep ends with the outputs' common mode $&outputs V from VCM"
  quit 1
end
let value = v(xota.x1a)[last]
alterparam guessfirst = $&value
let value = v(xota.cmc)[last]
alterparam guessfeedback = $&value
let value = v(xota.cmr)[last]
alterparam guessreference = $&value
let value = v(xota.pb)[last]
alterparam guessstartup = $&value
let value = v(xota.tail)[last]
alterparam guesstail = $&value
let value = v(xota.tca)[last]
alterparam guesstails = $&value
let value = v(ibias)[last]
alterparam guessbias = $&value
reset

* Input offset: the differential input at which the OTA's differential
* output would be zero, sign turned round, so Vos = Vout / A - Vin at the
* operating point. A is the loaded gain at 0.1 Hz, where C1 is open.
op
let outputs = (v(aoutp) + v(aoutn)) / 2 - commonmode
if abs(outputs) > 0.05
  echo "error: the outputs' common mode is $&outputs V from VCM, so the operating point is no equilibrium"
  quit 1
end
let value = v(aoutp) - v(aoutn)
set output = $&value
let value = v(sensed) - v(asump)
set input = $&value
alter vsense ac = 1
ac lin 1 0.1 0.1
let value = 1 / real((v(sensed) - v(asump)) / (v(aoutp) - v(aoutn)))
set loaded = $&value
let value = 1e3 * ($output / $loaded - $input)
echo "offset_mv = $&value"
let value = 1e3 * $output
echo "output_offset_mv = $&value"
.endc
.end
