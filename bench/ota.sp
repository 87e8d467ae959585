* ota: lsf_ota as integrator A of the biquad at the design point, loaded by its quads and array, integrator B ideal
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
.csparam ibias={ibias}
.csparam supply={vdd}
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

* Integrator B's amplifier is an ideal inverting differential E source with
* its outputs held at VCM. It is a bench element, never built.
.subckt amplifier sump sumn outp outn cm
eoutp outp cm sump sumn {-gain / 2}
eoutn outn cm sump sumn {gain / 2}
.ends

* Supplies and bias. The quads' guard rings have their own source, so that
* vdd feeds only the OTA and IBIAS.
vdd vdd 0 {vdd}
vrings rings 0 {vdd}
vwell well 0 {vwell}
vcm cm 0 {vcm}
vcmpin cmpin 0 dc {vcm} ac 0
ibias vdd bias {ibias}
vgd gd 0 0
vgc gc 0 0.125

* Differential pilot, the minus side's source turned round
vinput common 0 {vcm}
vpilotp inp common dc 0 ac 0.5
vpilotn common inn dc 0 ac 0.5

* Integrator A: Gin and G21 cross their inputs, C1 from each output to its
* own virtual ground. OUTP follows INP, so the virtual ground of aoutp
* drives INN. The sources in series with the OTA's inputs carry the loop
* injection and the noise reference.
xgin inn inp asump asumn gd gc well rings 0 lsf_quad_w0p42_l20_n13
xg21 outn outp asump asumn gd gc well rings 0 lsf_quad_w0p42_l20_n13
vinjectp asumn otainp dc 0 ac 0
vinjectn asump otainn dc 0 ac 0
iinjectp 0 otainp dc 0 ac 0
iinjectn 0 otainn dc 0 ac 0
xota otainp otainn aoutp aoutn cmpin bias vdd 0 lsf_ota

* Integrator B: G12 and GQ straight, Cf from the input
xg12 aoutp aoutn bsump bsumn gd gc well rings 0 lsf_quad_w0p42_l20_n6
xarray aoutp asump aoutn asumn outp bsump outn bsumn inp bsump inn bsumn 0 lsf_capmim_c26_12_12_s28p7
xgq outp outn bsump bsumn gd gc well rings 0 lsf_quad_w0p42_l20_n9
xamplifierb bsump bsumn outp outn cm amplifier

* Noise twin: a second lsf_ota on its own supply, off until the noise run.
* It then takes the first OTA's input voltages, servoed through 1 TH so that
* its outputs sit at the first OTA's, which gives it the same operating
* point, and 1 F holds its inputs on AC ground. Its output noise over the
* gain from vnoise is the OTA's own input noise without the quads'. It lacks
* only the OTA's input noise current times the virtual grounds' impedance,
* 0.2 % at 100 Hz at tt 27 C against the in-circuit sum of the OTA's devices.
* The held voltages are sources set from the operating point, because E
* sources on the first OTA's nodes couple the two solutions and gmin
* stepping then fails.
vddtwin vddtwin 0 0
ibiastwin vddtwin biastwin 0
vheldinp heldinp 0 0
vheldinn heldinn 0 0
vheldoutp heldoutp 0 0
vheldoutn heldoutn 0 0
eservop servop heldinp heldoutp twinoutp 1
eservon servon heldinn heldoutn twinoutn 1
lservop servop twininp 1t
lservon servon twininn 1t
cgroundp twininp 0 1
cgroundn twininn 0 1
vnoise twininp twinpinp dc 0 ac 1
xtwin twinpinp twininn twinoutp twinoutn cmpin biastwin vddtwin 0 lsf_ota

* Starting guesses near the operating point, for both OTAs. From ngspice's
* own start the OTA needs gmin stepping, which fails now and then far from
* the lock (VC = 0.605 V at ss 0 C), and the runner refuses that message.
.nodeset v(otainp)={vcm} v(otainn)={vcm} v(aoutp)={vcm} v(aoutn)={vcm} v(bias)=0.5
.nodeset v(xota.x1a)=0.6 v(xota.x1b)=0.6 v(xota.za)=0.6 v(xota.zb)=0.6 v(xota.cmc)=0.55 v(xota.cmr)=0.55
.nodeset v(xota.pb)=0.6 v(xota.tail)=0.3 v(xota.tca)=0.2 v(xota.tcb)=0.2 v(xota.su)=0
.nodeset v(xtwin.x1a)=0.6 v(xtwin.x1b)=0.6 v(xtwin.za)=0.6 v(xtwin.zb)=0.6 v(xtwin.cmc)=0.55 v(xtwin.cmr)=0.55
.nodeset v(xtwin.pb)=0.6 v(xtwin.tail)=0.3 v(xtwin.tca)=0.2 v(xtwin.tcb)=0.2 v(xtwin.su)=0
.nodeset v(twinoutp)={vcm} v(twinoutn)={vcm} v(twininp)={vcm} v(twininn)={vcm} v(twinpinp)={vcm} v(biastwin)=0.5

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

* Operating point at the lock
op
let cm_error = 1000 * ((v(aoutp) + v(aoutn)) / 2 - v(cmpin))
let idd = -1e6 * i(vdd)
let share = 100 * ibias / (-i(vdd))
echo "cm_error_mv = $&cm_error"
echo "idd_ua = $&idd"
echo "ibias_share_pct = $&share"

* The noise twin's terminal voltages, from this operating point
let held = v(otainp)
alter vheldinp dc = held
let held = v(otainn)
alter vheldinn dc = held
let held = v(aoutp)
alter vheldoutp dc = held
let held = v(aoutn)
alter vheldoutn dc = held

* Open-loop gain at the OTA's pins with the pilot driving
ac lin 1 100 100
let inverse = real((v(otainp) - v(otainn)) / (v(aoutp) - v(aoutn)))
if $&inverse <= 0
  echo "error: Re(1/A) at 100 Hz is $&inverse, not above zero"
  quit 1
end
let a0 = 20 * log10(1 / inverse)
echo "a0_db = $&a0"

* Differential loop by injection in series with the OTA's inputs, a voltage
* and then a current, combined as Middlebrook does. One injection is not
* enough here: the 40/8 um pair's gates are only 5.6 times the impedance
* looking back into C1 and the OTA's output at the crossover (tt 27 C), and
* a voltage alone reads the margin 11 degrees high. injection_ratio is that
* ratio, the gates' impedance over the source side's.
alter vpilotp ac = 0
alter vpilotn ac = 0
alter vinjectp ac = 0.5
alter vinjectn ac = -0.5
ac dec 20 100 10meg
let voltage = -(v(asumn) - v(asump)) / (v(otainp) - v(otainn))
set voltageplot = $curplot
alter vinjectp ac = 0
alter vinjectn ac = 0
alter iinjectp ac = 0.5
alter iinjectn ac = -0.5
ac dec 20 100 10meg
let current = -(i(vinjectp) - i(vinjectn)) / (1 + i(vinjectp) - i(vinjectn))
let voltage = {$voltageplot}.voltage
let loop = (voltage * current - 1) / (voltage + current + 2)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
let ratio = abs((1 + loop) / (voltage - loop))
meas ac crossover_hz when loop_db=0
meas ac phase_dm_deg find loop_deg when loop_db=0
meas ac injection_ratio find ratio when loop_db=0
let margin = 180 + phase_dm_deg
echo "pm_dm_deg = $&margin"
alter iinjectp ac = 0
alter iinjectn ac = 0

* Common-mode loop from the OTA's VCM pin. The loop runs from the outputs
* through the feedback pairs, CMC and the loads to the first stage and back
* through the drivers, all inside lsf_ota, so no source at the OTA's pins
* can break it. VCM enters the feedback pairs opposite the output common
* mode, so H = output common mode / VCM is T / (1 + T).
alter vcmpin ac = 1
ac dec 20 100 10meg
let follow = (v(aoutp) + v(aoutn)) / 2 / v(cmpin)
let loop = follow / (1 - follow)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac crossover_cm_hz when loop_db=0
meas ac phase_cm_deg find loop_deg when loop_db=0
let margin = 180 + phase_cm_deg
echo "pm_cm_deg = $&margin"
alter vcmpin ac = 0

* Input noise of the twin at 10 and 100 Hz, once its operating point is checked
alter vddtwin dc = supply
alter ibiastwin dc = ibias
op
let apart = abs(v(twinoutp) - v(aoutp)) + abs(v(twinoutn) - v(aoutn)) + abs(v(twininp) - v(otainp)) + abs(v(twininn) - v(otainn))
if $&apart > 1e-4
  echo "error: the noise twin's terminals sit $&apart V in all from the OTA's"
  quit 1
end
noise v(twinoutp, twinoutn) vnoise dec 1 10 100
setplot previous
let density = 1e9 * inoise_spectrum
let low = density[0]
let high = density[1]
echo "noise_10hz_nv = $&low"
echo "noise_100hz_nv = $&high"

* OTA A's own noise at the filter's output from 10 to 110 Hz: the twin's
* input density times the gain from a source in series with one of the
* OTA's inputs, which puts the noise where the OTA's own sits
noise v(twinoutp, twinoutn) vnoise lin 101 10 110
setplot previous
let band = inoise_spectrum
set bandplot = $curplot
alter vinjectp ac = 1
ac lin 101 10 110
let gain = abs(v(outp) - v(outn))
let power = ({$bandplot}.band * gain) ^ 2
meas ac noise_out_power integ power from=10 to=110
let out = 1e6 * sqrt(noise_out_power)
let gainlow = gain[0]
let gainhigh = gain[90]
echo "noise_out_uvrms = $&out"
echo "noise_gain_10hz = $&gainlow"
echo "noise_gain_100hz = $&gainhigh"
alter vinjectp ac = 0
.endc
.end
