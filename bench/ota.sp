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

.param vdd=1.2 vcm=0.9 vwell=0.9 ibias=0.25u gain=1e5 vc=0.125 locktop=1.2 lockfallback=0
.csparam biascurrent={ibias}
.csparam supply={vdd}
.csparam commonmode={vcm}
.csparam locktop={locktop}
.csparam lockfallback={lockfallback}
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

.include ../bench/biquad.inc

* Current injection at the OTA's inputs, beside the voltage sources in series
iinjectp 0 otainp dc 0 ac 0
iinjectn 0 otainn dc 0 ac 0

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

* Starting guesses for the noise twin, as the OTA's in the bench include
.nodeset v(xtwin.x1a)={vdd - 0.45} v(xtwin.x1b)={vdd - 0.45} v(xtwin.za)={vdd - 0.45} v(xtwin.zb)={vdd - 0.45}
+ v(xtwin.cmc)={vdd - 0.5} v(xtwin.cmr)={vdd - 0.5} v(xtwin.pb)={vdd - 0.4} v(xtwin.su)=0
+ v(xtwin.tail)=0.35 v(xtwin.tca)=0.2 v(xtwin.tcb)=0.2
+ v(twinoutp)={vcm} v(twinoutn)={vcm} v(twininp)={vcm} v(twininn)={vcm} v(twinpinp)={vcm} v(biastwin)=0.5

* The lock, then the operating point there, checked
.include ../bench/lock.inc
.include ../bench/oppoint.inc

.control
* Figures of the operating point at the lock
let cm_error = 1000 * ((v(aoutp) + v(aoutn)) / 2 - v(cmpin))
let idd = -1e6 * i(vdd)
let share = 100 * biascurrent / (-i(vdd))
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
alter vinp ac = 0
alter vinn ac = 0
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
alter ibiastwin dc = biascurrent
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
