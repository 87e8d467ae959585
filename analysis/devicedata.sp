* devicedata: device figures for the hand analysis at one corner
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../netlist/lsf_mosres_w0p42_l20_n1.spice
.include ../netlist/lsf_quad_w0p42_l20_n1.spice
.include ../netlist/lsf_mosres_w0p42_l20_n13.spice
.include ../netlist/lsf_quad_w0p42_l20_n13.spice
.include ../netlist/lsf_mosres_w0p42_l20_n6.spice
.include ../netlist/lsf_quad_w0p42_l20_n6.spice

* The resistor wells sit on vwell, the design's choice, here VCM
.param vdd=1.2 vcm=0.9 vwell=0.9 vd=0.02 vlarge=0.1 delta=0.01 fprobe=1k
.param inputwidth=10 inputlength=10 itail=0.5u
.csparam vdd={vdd}
.csparam vcm={vcm}
.csparam vwell={vwell}
.csparam vlarge={vlarge}
.csparam vd={vd}
.csparam delta={delta}
.csparam fprobe={fprobe}
.csparam inputwidth={inputwidth}
.csparam inputlength={inputlength}

vwell well 0 {vwell}
vgd gd 0 0
vgc gc 0 0.125

* Quad conductance G
xconductance inp inn outp outn gd gc well well 0 lsf_quad_w0p42_l20_n1
vinp inp 0 {vcm+vd/2}
vinn inn 0 {vcm-vd/2}
voutp outp 0 {vcm}
voutn outn 0 {vcm}

* Incremental G of the design's 13 and 6-segment quads at zero and at vlarge
* of differential input, for the cubic term. The quads are taken whole,
* because a string of segments bends differently from one segment at the
* same voltage in the kit's models.
.subckt incremental gd gc well vcm=0.9 vbias=0 step=0.01
xlow lowp lown outp outn gd gc well well 0 lsf_quad_w0p42_l20_n13
vlowp lowp 0 {vcm+(vbias-step)/2}
vlown lown 0 {vcm-(vbias-step)/2}
xhigh highp highn houtp houtn gd gc well well 0 lsf_quad_w0p42_l20_n13
vhighp highp 0 {vcm+(vbias+step)/2}
vhighn highn 0 {vcm-(vbias+step)/2}
voutp outp 0 {vcm}
voutn outn 0 {vcm}
vhoutp houtp 0 {vcm}
vhoutn houtn 0 {vcm}
x6low lowp lown outp6 outn6 gd gc well well 0 lsf_quad_w0p42_l20_n6
x6high highp highn houtp6 houtn6 gd gc well well 0 lsf_quad_w0p42_l20_n6
voutp6 outp6 0 {vcm}
voutn6 outn6 0 {vcm}
vhoutp6 houtp6 0 {vcm}
vhoutn6 houtn6 0 {vcm}
.ends
xzero gd gc well incremental vcm={vcm} vbias=0
xlarge gd gc well incremental vcm={vcm} vbias={vlarge}

* Quad self-admittance, outputs moved apart
xself selfinp selfinn selfoutp selfoutn gd gc well well 0 lsf_quad_w0p42_l20_n1
vselfinp selfinp 0 {vcm}
vselfinn selfinn 0 {vcm}
vselfoutp selfoutp 0 {vcm+delta}
vselfoutn selfoutn 0 {vcm-delta}

* Channel capacitance, source and drain tied
* Each device has its own well source, so the AC current of that source is
* its own channel-to-well charge.
xdirect chdirect gdirect chdirect welldirect sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
vchdirect chdirect 0 dc {vcm} ac 1
vgdirect gdirect 0 0
vwelldirect welldirect 0 {vwell}
xcross chcross gc chcross wellcross sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
vchcross chcross 0 dc {vcm} ac 1
vwellcross wellcross 0 {vwell}

* One join with its extracted geometry
xjoinleft joinleft gd join well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
xjoinright join gd joinright well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0525 as=0.0525 pd=0.67 ps=0.67
vjoinleft joinleft 0 {vcm}
vjoinright joinright 0 {vcm}

* OTA input device
* The gate sits at VCM and the tail current sets the source, about 0.5 V below
* VCM at tt, 27 C with the body on VSS. The drain follows 0.3 V above the source.
xinput ndrain vgate nsource 0 sky130_fd_pr__nfet_01v8_lvt w={inputwidth} l={inputlength}
vgate vgate 0 {vcm}
itail nsource 0 {itail}
edrain ndrain nshift nsource 0 1
vshift nshift 0 0.3

* MIM units of 30 x 30 and 10 x 30 um
xmimsquare mimsquare 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vmimsquare mimsquare 0 dc 0 ac 1
xmimnarrow mimnarrow 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=30
vmimnarrow mimnarrow 0 dc 0 ac 1

.control
let width = 0.42
let length = 20
let area = width * length
let omega = 2 * pi * fprobe
echo "vcm_v = $&vcm"
echo "vdd_v = $&vdd"
echo "vwell_v = $&vwell"
echo "vlarge_v = $&vlarge"

* Threshold, join and input device
op
* Threshold from the op point at VDS = 0
let vth = abs(@m.xdirect.msky130_fd_pr__pfet_01v8_lvt[vth])
echo "vth_v = $&vth"
* Both sides of the join, gate-edge sidewall included
let cj = 1e15 * (@m.xjoinleft.msky130_fd_pr__pfet_01v8_lvt[capbs] + @m.xjoinright.msky130_fd_pr__pfet_01v8_lvt[capbd])
echo "cj_join_ff = $&cj"
let gmid = @m.xinput.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xinput.msky130_fd_pr__nfet_01v8_lvt[id]
let idrain = 1e6 * @m.xinput.msky130_fd_pr__nfet_01v8_lvt[id]
echo "gmid_nfet_per_v = $&gmid"
echo "nfet_id_ua = $&idrain"
echo "nfet_w_um = $&inputwidth"
echo "nfet_l_um = $&inputlength"

* Gate, well and MIM capacitance
* The well part is the AC well current. It keeps the device's own gate-edge
* junctions (about 0.02 fF/um2), because taking them off leaves small
* negative values once the cross channel is gone.
ac lin 1 $&fprobe $&fprobe
let cdirect = 1e15 * imag(i(vgdirect)) / omega / area
echo "cch_direct_ff_um2 = $&cdirect"
let wdirect = 1e15 * imag(i(vwelldirect)) / omega / area
echo "cwell_direct_ff_um2 = $&wdirect"
let csquare = -1e15 * imag(i(vmimsquare)) / omega
let cnarrow = -1e15 * imag(i(vmimnarrow)) / omega
let mimarea = (80 * csquare - 120 * cnarrow) / (900 * 80 - 300 * 120)
let mimperimeter = (csquare - 900 * mimarea) / 120
echo "mim_ff_um2 = $&mimarea"
echo "mim_ff_um = $&mimperimeter"

* G, self-admittance and cross capacitance against VC
foreach millivolts 10 25 50 75 100 125 150 175 200 250 300 400 500 600 800 1000 1200
  let vc = $millivolts / 1000
  alter vgc dc = $&vc
  op
  let g = 1e9 * (i(voutp) - i(voutn)) / vd
  let self = 1e9 * (i(vselfoutn) - i(vselfoutp)) / (2 * delta)
  echo "g_seg_ns_$millivolts = $&g"
  echo "self_seg_ns_$millivolts = $&self"
  foreach segments 13 6
    if $segments = 13
      let zero = (i(v.xzero.vhoutp) - i(v.xzero.vhoutn) - i(v.xzero.voutp) + i(v.xzero.voutn)) / 0.02
      let large = (i(v.xlarge.vhoutp) - i(v.xlarge.vhoutn) - i(v.xlarge.voutp) + i(v.xlarge.voutn)) / 0.02
    else
      let zero = (i(v.xzero.vhoutp6) - i(v.xzero.vhoutn6) - i(v.xzero.voutp6) + i(v.xzero.voutn6)) / 0.02
      let large = (i(v.xlarge.vhoutp6) - i(v.xlarge.vhoutn6) - i(v.xlarge.voutp6) + i(v.xlarge.voutn6)) / 0.02
    end
    let bend = 100 * (large / zero - 1)
    echo "g_bend_n{$segments}_pct_$millivolts = $&bend"
  end
  if $millivolts = 100
    set g100 = $&g
  end
  if $millivolts = 150
    set g150 = $&g
  end
  ac lin 1 $&fprobe $&fprobe
  let ccross = 1e15 * imag(i(vgc)) / omega / area
  echo "cch_cross_ff_um2_$millivolts = $&ccross"
  let wcross = 1e15 * imag(i(vwellcross)) / omega / area
  echo "cwell_cross_ff_um2_$millivolts = $&wcross"
end

* K' from the slope of G
let kp = 1e-3 * ($g150 - $g100) / 0.05 * length / width
echo "kp_ua_v2 = $&kp"
.endc
.end
