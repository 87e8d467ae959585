* Study fixture, never signed off
* Each amplifier is an ideal inverting differential E source with its
* outputs held at VCM, which stands in for a perfect CMFB.
.subckt amplifier sump sumn outp outn cm
voffset sump sense dc 0 ac 0
eoutp outp cm sense sumn {-gain / 2}
eoutn outn cm sense sumn {gain / 2}
.ends


vdd vdd 0 {vdd}
vwell well 0 {vwell}
vcm cm 0 {vcm}
vgd gd 0 0
vgc gc 0 0.125

* Input: the 100 Hz pilot and the 10 Hz signal in series on each side, the
* minus side's sources turned round
vinput common 0 {vcm}
vpilotp tonep common dc 0 ac 0.5 sin(0 {pilot / 4} {fpilot})
vsignalp inp tonep dc 0 sin(0 {signal / 4} {fsignal})
vpilotn common tonen dc 0 ac 0.5 sin(0 {pilot / 4} {fpilot})
vsignaln tonen inn dc 0 sin(0 {signal / 4} {fsignal})

* Integrator A: Gin and G21 cross their inputs, C1 from each output to its own virtual ground
xgin inn inp asump asumn gd gc well vdd 0 lsf_quad_w0p42_l20_n13
xg21 outn outp asump asumn gd gc well vdd 0 lsf_quad_w0p42_l20_n13
ccompp inn asump {ccomp_ff * 1f}
ccompn inp asumn {ccomp_ff * 1f}
xamplifiera asump asumn aoutp aoutn cm amplifier

* Integrator B: G12 and GQ straight, Cf from the input
xgq outp outn bsump bsumn gd gc well vdd 0 lsf_quad_w0p42_l20_n9
xamplifierb bsump bsumn outp outn cm amplifier


.control
* Lag of integrator A behind the input at 100 Hz, less 90 degrees
define error(va, vin) -90 - 180 * phase(va / vin) / pi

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
repeat 40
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
echo "lock_error_deg = $&middleerror"

* Gain of each amplifier's input offset to integrator A's output and to the
* filter's output, by AC at 1 mHz, where C1 and C2 are open within 1e-4
alter vpilotp ac = 0
alter vpilotn ac = 0
alter v.xamplifiera.voffset ac = 1
ac lin 1 1m 1m
let gaina = real(v(aoutp) - v(aoutn))
let gainout = real(v(outp) - v(outn))
echo "offset_a_to_a = $&gaina"
echo "offset_a_to_out = $&gainout"
alter v.xamplifiera.voffset ac = 0
alter v.xamplifierb.voffset ac = 1
ac lin 1 1m 1m
let gaina = real(v(aoutp) - v(aoutn))
let gainout = real(v(outp) - v(outn))
echo "offset_b_to_a = $&gaina"
echo "offset_b_to_out = $&gainout"
alter v.xamplifierb.voffset ac = 0
alter vpilotp ac = 0.5
alter vpilotn ac = 0.5

* Integrator A's share of the output at 10 Hz and of the input at 100 Hz
ac lin 1 10 10
let share = abs(v(aoutp) - v(aoutn)) / abs(v(outp) - v(outn))
echo "integrator_a_share_10hz = $&share"
ac lin 1 100 100
let share = abs(v(aoutp) - v(aoutn)) / abs(v(inp) - v(inn))
echo "integrator_a_share_100hz = $&share"

* Small-signal depth at the lock, against the gain at 0.1 Hz
ac lin 1 0.1 0.1
let gain = abs(v(outp) - v(outn))
set dcgain = $&gain
ac lin 1 100 100
let depth = 20 * log10($dcgain / abs(v(outp) - v(outn)))
echo "dc_gain = $dcgain"
echo "depth_ac_db = $&depth"

* Transients with both tones, the signal alone and a small pilot alone, each
* read over two 10 Hz periods after 0.1 s of settling
let smallside = small / 4
set smallside = $&smallside
foreach run 1 2 3
  if $run = 2
    alter @vpilotp[sin] = [ 0 0 100 ]
    alter @vpilotn[sin] = [ 0 0 100 ]
  end
  if $run = 3
    alter @vpilotp[sin] = [ 0 $smallside 100 ]
    alter @vpilotn[sin] = [ 0 $smallside 100 ]
    alter @vsignalp[sin] = [ 0 0 10 ]
    alter @vsignaln[sin] = [ 0 0 10 ]
  end
  tran 20u 0.3 0 20u
  let out = v(outp) - v(outn)
  foreach hertz 80 100 120
    let sine = out * sin(2 * pi * $hertz * time)
    let cosine = out * cos(2 * pi * $hertz * time)
    meas tran sine{$run}_{$hertz} integ sine from=0.1 to=0.3
    meas tran cosine{$run}_{$hertz} integ cosine from=0.1 to=0.3
  end
  if $run = 1
    set plot1 = $curplot
  end
  if $run = 2
    set plot2 = $curplot
  end
  if $run = 3
    set plot3 = $curplot
  end
end

* Residue of the pilot in dB below its input times the DC gain, the
* signal-alone run taken off the two-tone run tone by tone
let scale = 2 / 0.2
let input = pilot / 2 * $dcgain
foreach hertz 80 100 120
  let sine = {$plot1}.sine1_{$hertz} - {$plot2}.sine2_{$hertz}
  let cosine = {$plot1}.cosine1_{$hertz} - {$plot2}.cosine2_{$hertz}
  let residue = 20 * log10(input / (scale * sqrt(sine^2 + cosine^2)))
  echo "depth_two_tone_{$hertz}_db = $&residue"
end
let residue = 20 * log10(small / 2 * $dcgain / (scale * sqrt({$plot3}.sine3_100^2 + {$plot3}.cosine3_100^2)))
echo "depth_tran_db = $&residue"
let tone = 20 * log10(scale * sqrt({$plot2}.sine2_100^2 + {$plot2}.cosine2_100^2) / input)
echo "signal_alone_100_db = $&tone"
.endc
