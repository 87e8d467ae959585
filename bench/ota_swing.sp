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

.param vdd=1.2 vcm=0.9 vwell=0.9 ibias=0.25u gain=1e5 vc=0.125 locktop=1.2 lockfallback=0
.csparam supply={vdd}
.csparam commonmode={vcm}
.csparam locktop={locktop}
.csparam lockfallback={lockfallback}
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

.include ../bench/biquad.inc
.include ../bench/lock.inc
.include ../bench/oppoint.inc

.control
* Loaded gain of the OTA, in phase with its input
define loaded(vout, vin) 1 / real(vin / vout)

* Swing at 20 % gain loss. A0 = 1 / Re(1 / A) at 100 Hz, A from the OTA's
* own pins, against its value with no forced offset. The offset, forced by
* the source in series with the OTA's INP, steps by 4 mV until A0 falls
* below 0.8 of that, and ten halvings of the last step follow. The operating point of every step is checked
* first: when ngspice's own stepping fails, its fallback can settle on a
* state far from VCM that is no equilibrium, while the common-mode feedback
* holds a true one within 10 mV.
ac lin 1 100 100
let value = loaded(v(aoutp) - v(aoutn), v(otainp) - v(otainn))
set reference = $&value
let value = 20 * log10(value)
echo "a0_db = $&value"
set below = 0
set above = 0
set force = 0.004
set halvings = 0
while $halvings < 10
  let value = -$force
  alter vinjectp dc = $&value
  op
  let outputs = (v(aoutp) + v(aoutn)) / 2 - commonmode
  if abs(outputs) > 0.05
    echo "error: with $force V forced the operating point is no equilibrium, its outputs' common mode $&outputs V from VCM"
    quit 1
  end
  ac lin 1 100 100
  let ratio = loaded(v(aoutp) - v(aoutn), v(otainp) - v(otainn)) / $reference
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
let value = -$below
alter vinjectp dc = $&value
op
let value = 1e3 * (v(aoutp) - v(aoutn)) / 2
echo "gain_loss_swing_mv = $&value"
let value = 1e3 * $below
echo "gain_loss_force_mv = $&value"
alter vinjectp dc = 0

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
