* ota_swing: swing of integrator A with lsf_ota a side, at 20 % gain loss and at 1 % HD3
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

.param vdd=1.2 vcm=0.9 vwell=0.9 ibias=0.25u gain=1e5
.csparam supply={vdd}
.csparam commonmode={vcm}
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

vdd vdd 0 {vdd}
vwell well 0 {vwell}
vcm cm 0 {vcm}
ibias vdd ibias {ibias}
vgd gd 0 0
vgc gc 0 0.125

* Input common mode with the 100 Hz lock tone and the 10 Hz signal on each side
vinput common 0 {vcm}
vinp inp common dc 0 ac 0.5 sin(0 0 10)
vinn common inn dc 0 ac 0.5 sin(0 0 10)

* Integrator A: lsf_ota with Gin and G21 crossed, C1 from each output to its
* own virtual ground. vforce in series with the OTA's INP forces an offset
* on integrator A's output.
xgin inn inp asump asumn gd gc well vdd 0 lsf_quad_w0p42_l20_n13
xg21 outn outp asump asumn gd gc well vdd 0 lsf_quad_w0p42_l20_n13
vforce forced asumn dc 0
xota forced asump aoutp aoutn cm ibias vdd 0 lsf_ota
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
.nodeset v(asump)={vcm} v(asumn)={vcm} v(forced)={vcm} v(aoutp)={vcm} v(aoutn)={vcm} v(bsump)={vcm} v(bsumn)={vcm}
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

* Lag of integrator A behind the input at 100 Hz, less 90 degrees
define error(va, vin) -90 - 180 * phase(va / vin) / pi
* Loaded gain of the OTA, in phase with its input
define loaded(vout, vin) 1 / real(vin / vout)

* Lock by bisection from 10 mV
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
  echo "error: no lock between $low and $high V, errors $lowerror and $&higherror degrees"
  quit 1
end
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
echo "vc_lock_v = $middle"

* Swing at 20 % gain loss. A0 = 1 / Re(1 / A) at 100 Hz, A from the OTA's
* own pins, against its value with no forced offset. The offset steps by
* 4 mV at the OTA's input until A0 falls below 0.8 of that, and ten halvings
* of the last step follow. The operating point of every step is checked
* first: when ngspice's own stepping fails, its fallback can settle on a
* state far from VCM that is no equilibrium, while the common-mode feedback
* holds a true one within 10 mV.
ac lin 1 100 100
let value = loaded(v(aoutp) - v(aoutn), v(forced) - v(asump))
set reference = $&value
let value = 20 * log10(value)
echo "a0_db = $&value"
set below = 0
set above = 0
set force = 0.004
set halvings = 0
while $halvings < 10
  alter vforce dc = $force
  op
  let outputs = (v(aoutp) + v(aoutn)) / 2 - commonmode
  if abs(outputs) > 0.05
    echo "error: with $force V forced the operating point is no equilibrium, its outputs' common mode $&outputs V from VCM"
    quit 1
  end
  ac lin 1 100 100
  let ratio = loaded(v(aoutp) - v(aoutn), v(forced) - v(asump)) / $reference
  if ratio < 0.8
    set above = $force
  else
    set below = $force
  end
  if $above = 0
    if $force > 0.3
      echo "error: A0 still above 0.8 of its value with $force V forced at the OTA's input"
      quit 1
    end
    let value = $force + 0.004
  else
    let value = ($below + $above) / 2
    let next = $halvings + 1
    set halvings = $&next
  end
  set force = $&value
end
alter vforce dc = $below
op
let value = 1e3 * (v(aoutp) - v(aoutn)) / 2
echo "gain_loss_swing_mv = $&value"
let value = 1e3 * $below
echo "gain_loss_force_mv = $&value"
alter vforce dc = 0

* Swing at 1 % HD3. The 10 Hz input steps up by 1.2 times from 100 mV a
* side until HD3 of integrator A's differential output reaches 1 %, at most
* eight steps to 358 mV. Two more runs then close in on 1 % on a power law
* through the last levels below and above it, or on a square law from the
* first level when that is already above. Each run settles for 50 ms and is
* read over the next whole period, on an even 50 us grid, by Fourier sums at
* 10 and 30 Hz. The last run gives the figures; past eight steps below 1 %
* that is the eighth, with its HD3.
alter vinp ac = 0
alter vinn ac = 0
set level = 0.1
set lowlevel = 0
set lowhd3 = 0
set highlevel = 0
set highhd3 = 0
set refined = 0
set runs = 0
while $runs < 10
  alter @vinp[sin] = [ 0 $level 10 ]
  alter @vinn[sin] = [ 0 $level 10 ]
  tran 50u 0.15 0.05 50u
  linearize v(aoutp) v(aoutn)
  let last = length(time) - 2
  let out = v(aoutp)[0, last] - v(aoutn)[0, last]
  let phase = 2 * pi * 10 * time[0, last]
  let first = sqrt(mean(out * sin(phase))^2 + mean(out * cos(phase))^2)
  let third = sqrt(mean(out * sin(3 * phase))^2 + mean(out * cos(3 * phase))^2)
  let value = 100 * third / first
  set hd3 = $&value
  let value = 1e3 * vecmax(abs(out)) / 2
  set peak = $&value
  let value = $runs + 1
  set runs = $&value
  destroy all
  if $hd3 < 1
    set lowlevel = $level
    set lowhd3 = $hd3
  else
    set highlevel = $level
    set highhd3 = $hd3
  end
  if $highhd3 = 0
    if $runs = 8
      break
    end
    let value = $level * 1.2
  else
    if $refined = 2
      break
    end
    let value = $refined + 1
    set refined = $&value
    if $lowhd3 = 0
      let value = $highlevel / sqrt($highhd3)
    else
      let value = exp(ln($lowlevel) + ln(1 / $lowhd3) * ln($highlevel / $lowlevel) / ln($highhd3 / $lowhd3))
    end
  end
  set level = $&value
end
let value = 1e3 * $level
echo "hd3_input_mv = $&value"
echo "hd3_swing_mv = $peak"
echo "hd3_pct = $hd3"
echo "hd3_runs = $runs"
.endc
.end
