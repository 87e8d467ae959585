* gm/Id of the OTA input device by a finite difference, beside the operating point of devicedata
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

.param vdd=1.2 vcm=0.9 inputwidth=10 inputlength=10 itail=0.5u

* Biased as in the device data deck
xinput ndrain vgate nsource 0 sky130_fd_pr__nfet_01v8_lvt w={inputwidth} l={inputlength}
vgate vgate 0 {vcm}
itail nsource 0 {itail}
edrain ndrain nshift nsource 0 1
vshift nshift 0 0.3

* The same device with its source and drain held where the first settles
xcheck cdrain cgate csource 0 sky130_fd_pr__nfet_01v8_lvt w={inputwidth} l={inputlength}
vcgate cgate 0 {vcm}
vcsource csource 0 0.4
vcdrain cdrain 0 0.7

.control
op
let vsource = v(nsource)
let vdrain = v(ndrain)
alter vcsource dc = vsource
alter vcdrain dc = vdrain
alter vcgate dc = 0.899
op
let idlow = -i(vcdrain)
alter vcgate dc = 0.901
op
let idhigh = -i(vcdrain)
let gmid_difference = (idhigh - op2.idlow) / 0.002 / ((idhigh + op2.idlow) / 2)
print gmid_difference
.endc
.end
