* otadata: device figures of lsf_ota and a half circuit of its first stage at one corner
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

* Sizes of one unit in um, units in parallel and currents of one side, as
* lsf_ota draws them. The input pair has nf1 fingers of w1 by l1, the tail
* n2 mirror units. The follower (wf, lf, ifollow) is the optional level shift.
.param vdd=1.2 vcm=0.9 follower=0 loopgain=1e4 rhold=1g knee=0.025
.param w1=2.5 l1=20 nf1=4 i1=0.25u w2=4 l2=16 n2=2 w3=16 l3=16 n3=2 w5=100 l5=6 n5=1 i2=0.75u w6=4 l6=16 n6=3
.param wf=10 lf=0.5 ifollow=0.25u
.param itail={2*i1}
.param gatemid={vdd/2} gatespan={vdd/2+0.2} gategain={loopgain/(vdd/2+0.2)}
.param followerspan={vdd/2+0.8} followergain={loopgain/(vdd/2+0.8)}
.csparam supply={vdd}
.csparam commonmode={vcm}
.csparam follower={follower}
.csparam mmswitch={MC_MM_SWITCH}
.csparam pairwidth={w1*nf1}
.csparam pairlength={l1}
.csparam pairunits={nf1}
.csparam tailwidth={w2*n2}
.csparam taillength={l2}
.csparam tailunits={n2}
.csparam loadwidth={w3*n3}
.csparam loadlength={l3}
.csparam loadunits={n3}
.csparam driverwidth={w5*n5}
.csparam driverlength={l5}
.csparam driverunits={n5}
.csparam sinkwidth={w6*n6}
.csparam sinklength={l6}
.csparam sinkunits={n6}
.csparam firstcurrent={i1}
.csparam secondcurrent={i2}
.csparam followercurrent={ifollow}

vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* Every device below runs at its own current with its drain held where
* lsf_ota puts it. A gain on the drain error drives the gate. The gain's
* output stays within 0.2 V of the rails (0.8 V for the followers, whose gate
* may sit above VDD), so a loop that cannot settle stops there instead of
* running off. A resistor from each held node to its target carries no
* current once the loop settles and keeps the node from floating while
* ngspice searches. Every current source fades out in the last 0.1 V before
* its rail, so that no node runs away either.

* Parallel units are one instance with m, and with mult as the offset deck
* needs it for the kit's mismatch.

* Driver M5 at I2 with its drain at VCM, so its gate is the first-stage output
xm5 d5 g5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w5} l={l5} m={n5} mult={n5}
bim5 d5 0 i={i2}*tanh(v(d5)/{knee})
bm5 g5 0 v={gatemid}+{gatespan}*tanh({gategain}*(v(d5)-v(vcm)))
rm5 d5 vcm {rhold}

* First-stage output, moved onto the driver's gate once that is known
vv1 v1 0 {vdd-0.4}

* Load M3 at I1 with its drain on the first-stage output
xm3 d3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w3} l={l3} m={n3} mult={n3}
bim3 d3 0 i={i1}*tanh(v(d3)/{knee})
bm3 g3 0 v={gatemid}+{gatespan}*tanh({gategain}*(v(d3)-v(v1)))
rm3 d3 v1 {rhold}

* Input device M1 at I1, gate on VCM, body on VSS, drain on the first-stage output
xm1 v1 vcm s1 0 sky130_fd_pr__nfet_01v8_lvt w={w1} l={l1} m={nf1} mult={nf1}
bim1 s1 0 i={i1}*tanh(v(s1)/{knee})

* Tail M2 at 2 I1 with its drain on the pair's source
xm2 d2 g2 0 0 sky130_fd_pr__nfet_01v8_lvt w={w2} l={l2} m={n2} mult={n2}
bim2 vdd d2 i={itail}*tanh((v(vdd)-v(d2))/{knee})
bm2 g2 0 v={gatemid}+{gatespan}*tanh({gategain}*(v(d2)-v(s1)))
rm2 d2 s1 {rhold}

* Sink M6 at I2 with its drain at VCM
xm6 d6 g6 0 0 sky130_fd_pr__nfet_01v8_lvt w={w6} l={l6} m={n6} mult={n6}
bim6 vdd d6 i={i2}*tanh((v(vdd)-v(d6))/{knee})
bm6 g6 0 v={gatemid}+{gatespan}*tanh({gategain}*(v(d6)-v(vcm)))
rm6 d6 vcm {rhold}

* Level-shift followers with their source on the driver gate, body on VSS
xfn vdd gfn sfn 0 sky130_fd_pr__nfet_03v3_nvt w={wf} l={lf}
bifn sfn 0 i={ifollow}*tanh(v(sfn)/{knee})
bfn gfn 0 v={gatemid}+{followerspan}*tanh({followergain}*(v(v1)-v(sfn)))
rfn sfn v1 {rhold}
xfl vdd gfl sfl 0 sky130_fd_pr__nfet_01v8_lvt w={wf} l={lf}
bifl sfl 0 i={ifollow}*tanh(v(sfl)/{knee})
bfl gfl 0 v={gatemid}+{followerspan}*tanh({followergain}*(v(v1)-v(sfl)))
rfl sfl v1 {rhold}

* Half of the first stage and the driver, for the second method. The gain on
* the driver's drain error sets the load's gate in place of the common-mode
* feedback, which is a study aid only.
.subckt otahalf vdd vcm x s d5 g5
xm1 x vcm s 0 sky130_fd_pr__nfet_01v8_lvt w={w1} l={l1} m={nf1} mult={nf1}
btail s 0 i={i1}*tanh(v(s)/{knee})
xm3 x g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w3} l={l3} m={n3} mult={n3}
xm5 d5 g5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w5} l={l5} m={n5} mult={n5}
bsink d5 0 i={i2}*tanh(v(d5)/{knee})
bcmfb g3 0 v={gatemid}+{gatespan}*tanh({gategain}*(v(vcm)-v(d5)))
rhold d5 vcm {rhold}
.ends otahalf
xhalf vdd vcm hx hs hd5 hx otahalf

* The same half with the nfet_03v3_nvt follower between the stages. An
* nfet_01v8_lvt follower's VGS exceeds VSG5 at most corners, which puts the
* first-stage output above VDD, so that half is left out: its loop would
* only run into its limit and make the operating point harder to find.
.subckt otahalfnvt vdd vcm x s d5 g5
xhalf vdd vcm x s d5 g5 otahalf
xfollower vdd x g5 0 sky130_fd_pr__nfet_03v3_nvt w={wf} l={lf}
bfollower g5 0 i={ifollow}*tanh(v(g5)/{knee})
.ends otahalfnvt
xhalfnvt vdd vcm nx ns nd5 ng5 otahalfnvt

* The loops rarely settle by plain Newton steps from the start, and gmin
* stepping fails on some corners before it succeeds, so source stepping goes first.
.option gminsteps=0
.nodeset v(d5)={vcm} v(d6)={vcm} v(hd5)={vcm} v(nd5)={vcm}

.control
op
let value = v(g5)
alter vv1 dc = value
op
if mmswitch <> 0
  echo "error: the device figures need the models without mismatch, and MC_MM_SWITCH=$&mmswitch"
  quit 1
end

* Held nodes within 1 mV of their targets
let errors = vector(9) * 0
let errors[0] = v(d5) - v(vcm)
let errors[1] = v(d3) - v(v1)
let errors[2] = v(d2) - v(s1)
let errors[3] = v(d6) - v(vcm)
let errors[4] = v(sfn) - v(v1)
let errors[5] = v(sfl) - v(v1)
let errors[6] = v(hd5) - v(vcm)
let errors[7] = v(nd5) - v(vcm)
let errors[8] = v(v1) - v(g5)
let worst = maximum(abs(errors))
if worst > 1e-3
  echo "error: a held node strays $&worst V from its target"
  quit 1
end

echo "vcm_v = $&commonmode"
echo "vdd_v = $&supply"
let value = 1e6 * firstcurrent
echo "i1_ua = $&value"
let value = 1e6 * secondcurrent
echo "i2_ua = $&value"

* Sizes, widths of all units in parallel
let value = pairwidth
echo "m1_w_um = $&value"
let value = pairlength
echo "m1_l_um = $&value"
let value = pairunits
echo "m1_units = $&value"
let value = tailwidth
echo "m2_w_um = $&value"
let value = taillength
echo "m2_l_um = $&value"
let value = tailunits
echo "m2_units = $&value"
let value = loadwidth
echo "m3_w_um = $&value"
let value = loadlength
echo "m3_l_um = $&value"
let value = loadunits
echo "m3_units = $&value"
let value = driverwidth
echo "m5_w_um = $&value"
let value = driverlength
echo "m5_l_um = $&value"
let value = driverunits
echo "m5_units = $&value"
let value = sinkwidth
echo "m6_w_um = $&value"
let value = sinklength
echo "m6_l_um = $&value"
let value = sinkunits
echo "m6_units = $&value"

* Gate voltages
let value = v(vcm) - v(s1)
echo "vgs1_v = $&value"
let value = v(g2)
echo "vgs2_v = $&value"
let value = v(vdd) - v(g3)
echo "vsg3_v = $&value"
let value = v(vdd) - v(g5)
echo "vsg5_v = $&value"
let value = v(g6)
echo "vgs6_v = $&value"

* Saturation voltage, gm and gds
let value = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "vdsat1_v = $&value"
let value = 1e6 * @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm1_us = $&value"
let value = 1e9 * @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "gds1_ns = $&value"
let value = @m.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "vdsat2_v = $&value"
let value = 1e6 * @m.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm2_us = $&value"
let value = 1e9 * @m.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "gds2_ns = $&value"
let value = abs(@m.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "vdsat3_v = $&value"
let value = 1e6 * @m.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "gm3_us = $&value"
let value = 1e9 * @m.xm3.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "gds3_ns = $&value"
let value = abs(@m.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "vdsat5_v = $&value"
let value = 1e6 * @m.xm5.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "gm5_us = $&value"
let value = 1e9 * @m.xm5.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "gds5_ns = $&value"
let value = @m.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "vdsat6_v = $&value"
let value = 1e6 * @m.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "gm6_us = $&value"
let value = 1e9 * @m.xm6.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "gds6_ns = $&value"

* Half circuit
let value = v(hx) - v(hs)
echo "pair_vds_sim_v = $&value"
let value = v(vdd) - v(hx)
echo "vsg5_sim_v = $&value"

* Level shift
if follower = 1
  let value = 1e6 * followercurrent
  echo "follower_i_ua = $&value"
  let value = v(gfn) - v(sfn)
  echo "follower_nvt_vgs_v = $&value"
  let value = v(gfl) - v(sfl)
  echo "follower_lvt_vgs_v = $&value"
  let value = v(nx) - v(ns)
  echo "follower_nvt_pair_vds_sim_v = $&value"
end
.endc
.end
