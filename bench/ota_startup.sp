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

.param vdd=1.2 vcm=0.9 vwell=0.9 ibias=0.25u gain=1e5 vc=0.13 locktop=1.2 lockfallback=0.13 rail=0 first=0
.csparam supply={vdd}
.csparam commonmode={vcm}
.csparam wellvoltage={vwell}
.csparam biascurrent={ibias}
.csparam locktop={locktop}
.csparam lockfallback={lockfallback}
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

.include ../bench/biquad.inc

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

* The lock, or 0.13 V where a start-up fault takes it away, for every start
.include ../bench/lock.inc

.control
echo "startup_end_ms = 20"

* Five starts, each read at 20 ms. The rails and the drivers-off state are
* set by .ic and released at the start of the transient; uic is not used,
* because it starts the kit's devices from inconsistent charges and throws
* the quads' inner nodes to about -119 V in the first step.
*   vss   every node at VSS
*   vdd   every node at VDD
*   off   first-stage outputs, their diodes and the start-up's bias at VDD, the rest at VSS
*   ramp  VDD with the guard rings, VCM, the wells, the inputs and IBIAS ramp up from 0 in 100 us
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
    alter @vrings[pwl] = [ 0 0 100u $&supply ]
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
