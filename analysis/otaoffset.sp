* otaoffset: input offset of lsf_ota's first stage from the kit's threshold mismatch
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm
.option seed=11

* The same parameters as analysis/otadata.sp, so that one set of -params serves both
.param vdd=1.2 vcm=0.9 follower=0 loopgain=1e4 rhold=1g knee=0.025
.param w1=2.5 l1=20 nf1=4 i1=0.25u w2=4 l2=16 n2=2 w3=16 l3=16 n3=2 w5=100 l5=6 n5=1 i2=0.75u w6=4 l6=16 n6=3
.param wf=10 lf=0.5 ifollow=0.25u
.param itail={2*i1}
.param gatemid={vdd/2} gatespan={vdd/2+0.2} gategain={loopgain/(vdd/2+0.2)}
.csparam supply={vdd}
.csparam commonmode={vcm}
.csparam mmswitch={MC_MM_SWITCH}
.csparam pairwidth={w1*nf1}
.csparam pairlength={l1}
.csparam loadwidth={w3*n3}
.csparam loadlength={l3}
.csparam firstcurrent={i1}

vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* Bias of the samples from one driver M5 at I2 with its drain at VCM, whose
* gate is the first-stage output, and one load M3 at I1 with its drain there.
* Their own mismatch moves both samples' sides alike.
xm5 d5 g5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w5} l={l5} m={n5} mult={n5}
bim5 d5 0 i={i2}*tanh(v(d5)/{knee})
bm5 g5 0 v={gatemid}+{gatespan}*tanh({gategain}*(v(d5)-v(vcm)))
rm5 d5 vcm {rhold}
xm3 d3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w3} l={l3} m={n3} mult={n3}
bim3 d3 0 i={i1}*tanh(v(d3)/{knee})
bm3 g3 0 v={gatemid}+{gatespan}*tanh({gategain}*(v(d3)-v(v1)))
rm3 d3 v1 {rhold}
vv1 v1 0 {vdd-0.4}

* Sample bias, set from the above once it is known
vsampleout sampleout 0 {vdd-0.4}
vsampleload sampleload 0 {vdd-0.8}
vdiff diff 0 0
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5

* Input pair with its loads, one sample. Both outputs are held on the
* first-stage output, and the difference of the currents their sources take
* is the differential output current. Each side's fingers or loads are one
* instance with both m and mult: m scales the current, and mult divides the
* kit's threshold mismatch as the separate units would average it. With m
* alone the units would share one draw, and the offset would come out too
* large by the square root of the units.
.subckt offsetsample vdd inp inn out load
xm1p xn inp s 0 sky130_fd_pr__nfet_01v8_lvt w={w1} l={l1} m={nf1} mult={nf1}
xm1n xp inn s 0 sky130_fd_pr__nfet_01v8_lvt w={w1} l={l1} m={nf1} mult={nf1}
btail s 0 i={itail}*tanh(v(s)/{knee})
xm3p xn load vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w3} l={l3} m={n3} mult={n3}
xm3n xp load vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w3} l={l3} m={n3} mult={n3}
vn xn out 0
vp xp out 0
.ends offsetsample

.subckt offsetgroup vdd inp inn out load
x0 vdd inp inn out load offsetsample
x1 vdd inp inn out load offsetsample
x2 vdd inp inn out load offsetsample
x3 vdd inp inn out load offsetsample
x4 vdd inp inn out load offsetsample
x5 vdd inp inn out load offsetsample
x6 vdd inp inn out load offsetsample
x7 vdd inp inn out load offsetsample
x8 vdd inp inn out load offsetsample
x9 vdd inp inn out load offsetsample
.ends offsetgroup

* 100 samples, each device with its own draw
xgroup0 vdd inp inn sampleout sampleload offsetgroup
xgroup1 vdd inp inn sampleout sampleload offsetgroup
xgroup2 vdd inp inn sampleout sampleload offsetgroup
xgroup3 vdd inp inn sampleout sampleload offsetgroup
xgroup4 vdd inp inn sampleout sampleload offsetgroup
xgroup5 vdd inp inn sampleout sampleload offsetgroup
xgroup6 vdd inp inn sampleout sampleload offsetgroup
xgroup7 vdd inp inn sampleout sampleload offsetgroup
xgroup8 vdd inp inn sampleout sampleload offsetgroup
xgroup9 vdd inp inn sampleout sampleload offsetgroup

.nodeset v(d5)={vcm} v(d3)={vdd-0.4}

.control
* Bias: driver gate first, then the load's gate with its drain there
op
if mmswitch <> 1
  echo "error: the offset samples need the kit's mismatch, and MC_MM_SWITCH=$&mmswitch"
  quit 1
end
let value = v(g5)
alter vv1 dc = value
op
if abs(v(d5) - v(vcm)) > 1e-3
  echo "error: the driver's drain strays from VCM"
  quit 1
end
if abs(v(d3) - v(v1)) > 1e-3
  echo "error: the load's drain strays from the first-stage output"
  quit 1
end
let output = v(v1)
let load = v(g3)
alter vsampleout dc = output
alter vsampleload dc = load
set firstoutput = "$&output"

* Differential output current against the input, around zero
dc vdiff -1m 1m 1m
let step = 1e-3
let count = 100
let zero = vector(count)
let slope = vector(count)
let index = 0
while index < count
  let group = floor(index / 10)
  let sample = index - 10 * group
  set sourcen = v.xgroup{$&group}.x{$&sample}.vn#branch
  set sourcep = v.xgroup{$&group}.x{$&sample}.vp#branch
  let difference = $sourcen - $sourcep
  let zero[index] = difference[1]
  let slope[index] = (difference[2] - difference[0]) / (2 * step)
  let index = index + 1
end

* The input that nulls the output current
let offsets = -zero / slope
let average = mean(offsets)
let sigma = sqrt(mean((offsets - average) * (offsets - average)) * count / (count - 1))
let value = 1e3 * sigma
echo "offset_sigma_sim_mv = $&value"
let value = 1e3 * average
echo "offset_mean_mv = $&value"
echo "offset_samples = $&count"
let value = 1e6 * mean(abs(slope))
echo "offset_gm_us = $&value"
echo "offset_v1_v = $firstoutput"
echo "offset_vcm_v = $&commonmode"
echo "offset_vdd_v = $&supply"
let value = pairwidth
echo "offset_m1_w_um = $&value"
let value = pairlength
echo "offset_m1_l_um = $&value"
let value = loadwidth
echo "offset_m3_w_um = $&value"
let value = loadlength
echo "offset_m3_l_um = $&value"
let value = 1e6 * firstcurrent
echo "offset_i1_ua = $&value"
.endc
.end
