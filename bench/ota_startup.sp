* ota_startup: start-up of integrator A with lsf_ota from both rails, from a supply ramp and with the inputs held low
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

.param vdd=1.2 vcm=0.9 vwell=0.9 ibias=0.25u gain=1e5 rail=0 first=0
.csparam supply={vdd}
.csparam commonmode={vcm}
.csparam wellvoltage={vwell}
.csparam biascurrent={ibias}
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

* Supplies hold their DC value for the lock, and each transient sets its own waveform
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vwell well 0 dc {vwell} pwl(0 {vwell} 1 {vwell})
vcm cm 0 dc {vcm} pwl(0 {vcm} 1 {vcm})
ibias vdd ibias dc {ibias} pwl(0 {ibias} 1 {ibias})
vgd gd 0 0
vgc gc 0 0.125

* Input common mode with the 100 Hz lock tone on each side
vinput common 0 dc {vcm} pwl(0 {vcm} 1 {vcm})
vinp inp common dc 0 ac 0.5
vinn common inn dc 0 ac 0.5

* Integrator A: lsf_ota with Gin and G21 crossed, C1 from each output to its own virtual ground
xgin inn inp asump asumn gd gc well vdd 0 lsf_quad_w0p42_l20_n13
xg21 outn outp asump asumn gd gc well vdd 0 lsf_quad_w0p42_l20_n13
xota asumn asump aoutp aoutn cm ibias vdd 0 lsf_ota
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
.nodeset v(asump)={vcm} v(asumn)={vcm} v(aoutp)={vcm} v(aoutn)={vcm} v(bsump)={vcm} v(bsumn)={vcm}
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

* Every node of integrator A, of the OTA and of the quads that is not held
* by a source. The first stage's outputs and the diodes they hang from take
* their own value, so that the OTA can start with its drivers off.
.ic v(asump)={rail} v(asumn)={rail} v(aoutp)={rail} v(aoutn)={rail} v(bsump)={rail} v(bsumn)={rail}
+ v(xota.x1a)={first} v(xota.x1b)={first} v(xota.tail)={rail} v(xota.cmc)={first} v(xota.cmr)={first}
+ v(xota.tca)={rail} v(xota.tcb)={rail} v(xota.za)={first} v(xota.zb)={first} v(xota.pb)={first} v(xota.su)={rail}
+ v(ibias)={rail}
+ v(xgin.xdp.s1)={rail} v(xgin.xdp.s2)={rail} v(xgin.xdp.s3)={rail} v(xgin.xdp.s4)={rail} v(xgin.xdp.s5)={rail} v(xgin.xdp.s6)={rail}
+ v(xgin.xdp.s7)={rail} v(xgin.xdp.s8)={rail} v(xgin.xdp.s9)={rail} v(xgin.xdp.s10)={rail} v(xgin.xdp.s11)={rail} v(xgin.xdp.s12)={rail}
+ v(xgin.xcp.s1)={rail} v(xgin.xcp.s2)={rail} v(xgin.xcp.s3)={rail} v(xgin.xcp.s4)={rail} v(xgin.xcp.s5)={rail} v(xgin.xcp.s6)={rail}
+ v(xgin.xcp.s7)={rail} v(xgin.xcp.s8)={rail} v(xgin.xcp.s9)={rail} v(xgin.xcp.s10)={rail} v(xgin.xcp.s11)={rail} v(xgin.xcp.s12)={rail}
+ v(xgin.xcn.s1)={rail} v(xgin.xcn.s2)={rail} v(xgin.xcn.s3)={rail} v(xgin.xcn.s4)={rail} v(xgin.xcn.s5)={rail} v(xgin.xcn.s6)={rail}
+ v(xgin.xcn.s7)={rail} v(xgin.xcn.s8)={rail} v(xgin.xcn.s9)={rail} v(xgin.xcn.s10)={rail} v(xgin.xcn.s11)={rail} v(xgin.xcn.s12)={rail}
+ v(xgin.xdn.s1)={rail} v(xgin.xdn.s2)={rail} v(xgin.xdn.s3)={rail} v(xgin.xdn.s4)={rail} v(xgin.xdn.s5)={rail} v(xgin.xdn.s6)={rail}
+ v(xgin.xdn.s7)={rail} v(xgin.xdn.s8)={rail} v(xgin.xdn.s9)={rail} v(xgin.xdn.s10)={rail} v(xgin.xdn.s11)={rail} v(xgin.xdn.s12)={rail}
+ v(xg21.xdp.s1)={rail} v(xg21.xdp.s2)={rail} v(xg21.xdp.s3)={rail} v(xg21.xdp.s4)={rail} v(xg21.xdp.s5)={rail} v(xg21.xdp.s6)={rail}
+ v(xg21.xdp.s7)={rail} v(xg21.xdp.s8)={rail} v(xg21.xdp.s9)={rail} v(xg21.xdp.s10)={rail} v(xg21.xdp.s11)={rail} v(xg21.xdp.s12)={rail}
+ v(xg21.xcp.s1)={rail} v(xg21.xcp.s2)={rail} v(xg21.xcp.s3)={rail} v(xg21.xcp.s4)={rail} v(xg21.xcp.s5)={rail} v(xg21.xcp.s6)={rail}
+ v(xg21.xcp.s7)={rail} v(xg21.xcp.s8)={rail} v(xg21.xcp.s9)={rail} v(xg21.xcp.s10)={rail} v(xg21.xcp.s11)={rail} v(xg21.xcp.s12)={rail}
+ v(xg21.xcn.s1)={rail} v(xg21.xcn.s2)={rail} v(xg21.xcn.s3)={rail} v(xg21.xcn.s4)={rail} v(xg21.xcn.s5)={rail} v(xg21.xcn.s6)={rail}
+ v(xg21.xcn.s7)={rail} v(xg21.xcn.s8)={rail} v(xg21.xcn.s9)={rail} v(xg21.xcn.s10)={rail} v(xg21.xcn.s11)={rail} v(xg21.xcn.s12)={rail}
+ v(xg21.xdn.s1)={rail} v(xg21.xdn.s2)={rail} v(xg21.xdn.s3)={rail} v(xg21.xdn.s4)={rail} v(xg21.xdn.s5)={rail} v(xg21.xdn.s6)={rail}
+ v(xg21.xdn.s7)={rail} v(xg21.xdn.s8)={rail} v(xg21.xdn.s9)={rail} v(xg21.xdn.s10)={rail} v(xg21.xdn.s11)={rail} v(xg21.xdn.s12)={rail}
+ v(xg12.xdp.s1)={rail} v(xg12.xdp.s2)={rail} v(xg12.xdp.s3)={rail} v(xg12.xdp.s4)={rail} v(xg12.xdp.s5)={rail}
+ v(xg12.xcp.s1)={rail} v(xg12.xcp.s2)={rail} v(xg12.xcp.s3)={rail} v(xg12.xcp.s4)={rail} v(xg12.xcp.s5)={rail}
+ v(xg12.xcn.s1)={rail} v(xg12.xcn.s2)={rail} v(xg12.xcn.s3)={rail} v(xg12.xcn.s4)={rail} v(xg12.xcn.s5)={rail}
+ v(xg12.xdn.s1)={rail} v(xg12.xdn.s2)={rail} v(xg12.xdn.s3)={rail} v(xg12.xdn.s4)={rail} v(xg12.xdn.s5)={rail}
+ v(xgq.xdp.s1)={rail} v(xgq.xdp.s2)={rail} v(xgq.xdp.s3)={rail} v(xgq.xdp.s4)={rail}
+ v(xgq.xdp.s5)={rail} v(xgq.xdp.s6)={rail} v(xgq.xdp.s7)={rail} v(xgq.xdp.s8)={rail}
+ v(xgq.xcp.s1)={rail} v(xgq.xcp.s2)={rail} v(xgq.xcp.s3)={rail} v(xgq.xcp.s4)={rail}
+ v(xgq.xcp.s5)={rail} v(xgq.xcp.s6)={rail} v(xgq.xcp.s7)={rail} v(xgq.xcp.s8)={rail}
+ v(xgq.xcn.s1)={rail} v(xgq.xcn.s2)={rail} v(xgq.xcn.s3)={rail} v(xgq.xcn.s4)={rail}
+ v(xgq.xcn.s5)={rail} v(xgq.xcn.s6)={rail} v(xgq.xcn.s7)={rail} v(xgq.xcn.s8)={rail}
+ v(xgq.xdn.s1)={rail} v(xgq.xdn.s2)={rail} v(xgq.xdn.s3)={rail} v(xgq.xdn.s4)={rail}
+ v(xgq.xdn.s5)={rail} v(xgq.xdn.s6)={rail} v(xgq.xdn.s7)={rail} v(xgq.xdn.s8)={rail}

.control
* Starting guess. From its own start ngspice's Newton iteration fails on
* this circuit, and the gmin stepping it falls back on fails in turn at some
* lock voltages and corners. A sweep of the supply from 0 V, each step
* starting from the last, reaches the operating point instead, and its inner
* nodes become the guess for every later one. The sweep is also the slowest
* of supply ramps, so its end is a start of its own.
dc vdd 0 $&supply 0.01
let last = length(v(aoutp)) - 1
let value = 1e3 * ((v(aoutp)[last] + v(aoutn)[last]) / 2 - commonmode)
echo "sweep_cm_error_mv = $&value"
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

* Lag of integrator A behind the input at 100 Hz, less 90 degrees
define error(va, vin) -90 - 180 * phase(va / vin) / pi

* Lock by bisection from 10 mV. Without a lock the starts run at 0.13 V,
* because a start-up fault can take the lock away and must still show in
* the start-up figures.
set low = 0.01
set high = 1.2
alter vgc dc = $low
ac lin 1 100 100
let lowerror = error(v(aoutp) - v(aoutn), v(inp) - v(inn))
set lowerror = $&lowerror
alter vgc dc = $high
ac lin 1 100 100
let higherror = error(v(aoutp) - v(aoutn), v(inp) - v(inn))
if $lowerror * $&higherror >= 0
  set middle = 0.13
  echo "lock_found = 0"
else
  repeat 30
    let middle = ($low + $high) / 2
    set middle = $&middle
    alter vgc dc = $middle
    ac lin 1 100 100
    let middleerror = error(v(aoutp) - v(aoutn), v(inp) - v(inn))
    if $&middleerror * $lowerror > 0
      set low = $middle
    else
      set high = $middle
    end
  end
  echo "lock_found = 1"
end
echo "vc_lock_v = $middle"

echo "startup_end_ms = 20"

* Five starts, each read at 20 ms. The rails and the drivers-off state are
* set by .ic and released at the start of the transient; uic is not used,
* because it starts the kit's devices from inconsistent charges and throws
* the quads' inner nodes to about -119 V in the first step.
*   vss   every node at VSS
*   vdd   every node at VDD
*   off   first-stage outputs, their diodes and the start-up's bias at VDD, the rest at VSS
*   ramp  VDD, VCM, the wells, the inputs and IBIAS ramp up from 0 in 100 us
*   held  as vss, with the filter's inputs at VSS until 5 ms
set names = ( vss vdd off ramp held )
foreach run 1 2 3 4 5
  set name = $names[$run]
  alterparam rail = 0
  alterparam first = 0
  if $run = 2
    alterparam rail = $&supply
    alterparam first = $&supply
  end
  if $run = 3
    alterparam first = $&supply
  end
  reset
  alter vgc dc = $middle
  if $run = 4
    alter @vdd[pwl] = [ 0 0 100u $&supply ]
    alter @vcm[pwl] = [ 0 0 100u $&commonmode ]
    alter @vwell[pwl] = [ 0 0 100u $&wellvoltage ]
    alter @vinput[pwl] = [ 0 0 100u $&commonmode ]
    alter @ibias[pwl] = [ 0 0 100u $&biascurrent ]
  end
  if $run = 5
    alter @vinput[pwl] = [ 0 0 5m 0 5.1m $&commonmode ]
  end
  tran 2u 20m 0 20u

  * Common-mode error and differential output at the end, and the last
  * time the common mode was more than 10 mV from its end value
  let cm = (v(aoutp) + v(aoutn)) / 2
  let last = length(cm) - 1
  let final = cm[last]
  let error = 1e3 * (final - commonmode)
  let difference = 1e3 * (v(aoutp)[last] - v(aoutn)[last])
  let away = abs(cm - final) gt 0.01
  let index = vector(length(cm))
  let settle = 1e3 * time[vecmax(away * index)]
  echo "{$name}_cm_error_mv = $&error"
  echo "{$name}_diff_mv = $&difference"
  echo "{$name}_settle_ms = $&settle"
end
.endc
.end
