* biquad.inc: the biquad at the design point around lsf_ota as integrator A, integrator B ideal
* The deck sets vdd, vcm, vwell, ibias, gain and vc with .param and includes
* the cells' netlists itself.

* Supplies and bias. Each source holds its value at DC and in AC, and its
* pwl can be reset for a start-up. The quads' guard rings have their own
* source, so that vdd feeds only the OTA and IBIAS.
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vrings rings 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vwell well 0 dc {vwell} pwl(0 {vwell} 1 {vwell})
vcm cm 0 dc {vcm} pwl(0 {vcm} 1 {vcm})
ibias vdd ibias dc {ibias} pwl(0 {ibias} 1 {ibias})
vgd gd 0 0
vgc gc 0 {vc}

* Filter input: common mode, then a differential pilot and signal, the minus
* side's source turned round
vinput common 0 dc {vcm} pwl(0 {vcm} 1 {vcm})
vinp inp common dc 0 ac 0.5 sin(0 0 10)
vinn common inn dc 0 ac 0.5 sin(0 0 10)

* Integrator A: Gin and G21 cross their inputs, C1 from each output to its
* own virtual ground. OUTP follows INP, so the virtual ground of aoutp
* drives INN. The sources in series with the OTA's inputs carry a forced
* offset, a loop injection or a sensed input; vcmpin carries the OTA's VCM.
xgin inn inp asump asumn gd gc well rings 0 lsf_quad_w0p42_l20_n13
xg21 outn outp asump asumn gd gc well rings 0 lsf_quad_w0p42_l20_n13
vinjectp asumn otainp dc 0 ac 0
vinjectn asump otainn dc 0 ac 0
vcmpin cmpin cm dc 0 ac 0
xota otainp otainn aoutp aoutn cmpin ibias vdd 0 lsf_ota

* Integrator B: G12 and GQ straight, Cf from the input. Its amplifier is an
* ideal inverting differential E source with the outputs held at VCM, a
* bench element, never built.
xg12 aoutp aoutn bsump bsumn gd gc well rings 0 lsf_quad_w0p42_l20_n6
xarray aoutp asump aoutn asumn outp bsump outn bsumn inp bsump inn bsumn 0 lsf_capmim_c26_12_12_s28p7
xgq outp outn bsump bsumn gd gc well rings 0 lsf_quad_w0p42_l20_n9
eoutp outp cm bsump bsumn {-gain / 2}
eoutn outn cm bsump bsumn {gain / 2}

* Starting guesses on the OTA's inner nodes, near its operating point at
* every corner. From its own start ngspice's Newton iteration fails on
* this circuit.
.nodeset v(asump)={vcm} v(asumn)={vcm} v(otainp)={vcm} v(otainn)={vcm} v(aoutp)={vcm} v(aoutn)={vcm}
+ v(bsump)={vcm} v(bsumn)={vcm} v(ibias)=0.5
+ v(xota.x1a)=0.6 v(xota.x1b)=0.6 v(xota.za)=0.6 v(xota.zb)=0.6
+ v(xota.cmc)=0.55 v(xota.cmr)=0.55 v(xota.pb)=0.6 v(xota.su)=0
+ v(xota.tail)=0.3 v(xota.tca)=0.2 v(xota.tcb)=0.2
