* hd3_cubic: a memoryless cubic in place of the filter, for the HD3 search of the swing bench
* Integrator A's differential output is u + cube u^3 with u = share (v(inp) - v(inn)). The cube is
* written as a product because ngspice raises the magnitude of a negative base.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vcm=0.9 share=0.667 cube=0.58

vcm cm 0 {vcm}
vinput common 0 {vcm}
vinp inp common dc 0 ac 0.5 sin(0 0 10)
vinn common inn dc 0 ac 0.5 sin(0 0 10)
baoutp aoutp cm v = (share * v(inp, inn) + cube * share * v(inp, inn) * share * v(inp, inn) * share * v(inp, inn)) / 2
baoutn aoutn cm v = -(share * v(inp, inn) + cube * share * v(inp, inn) * share * v(inp, inn) * share * v(inp, inn)) / 2

.control
.endc
.end
