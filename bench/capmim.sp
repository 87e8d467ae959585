* capmim: capacitance, ratios and pair mismatch of the six-capacitor MIM array
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../netlist/lsf_capmim_c26_12_12_s28p7.spice

.param vdd=1.2

xarray c1p_bot c1p_top c1n_bot c1n_top c2p_bot c2p_top c2n_bot c2n_top
+ cfp_bot cfp_top cfn_bot cfn_top vss lsf_capmim_c26_12_12_s28p7

* Every port on a 0 V source, one raised to 1 V AC at a time
vc1p_bot c1p_bot 0 dc 0 ac 0
vc1p_top c1p_top 0 dc 0 ac 0
vc1n_bot c1n_bot 0 dc 0 ac 0
vc1n_top c1n_top 0 dc 0 ac 0
vc2p_bot c2p_bot 0 dc 0 ac 0
vc2p_top c2p_top 0 dc 0 ac 0
vc2n_bot c2n_bot 0 dc 0 ac 0
vc2n_top c2n_top 0 dc 0 ac 0
vcfp_bot cfp_bot 0 dc 0 ac 0
vcfp_top cfp_top 0 dc 0 ac 0
vcfn_bot cfn_bot 0 dc 0 ac 0
vcfn_top cfn_top 0 dc 0 ac 0
vvss vss 0 dc 0 ac 0

.control
let omega = 2 * pi * 1e3

* Bottom plate driven, top plate current read
alter vc1p_bot acmag = 1
ac lin 1 1k 1k
let c1p_pf = 1e12 * imag(i(vc1p_top)) / omega
let k_c2p = 1e15 * abs(imag(i(vc2p_top))) / omega
let k_c2n = 1e15 * abs(imag(i(vc2n_top))) / omega
let k_cfp = 1e15 * abs(imag(i(vcfp_top))) / omega
let k_cfn = 1e15 * abs(imag(i(vcfn_top))) / omega
alter vc1p_bot acmag = 0

alter vc1n_bot acmag = 1
ac lin 1 1k 1k
let c1n_pf = 1e12 * imag(i(vc1n_top)) / omega
let k_c2p = 1e15 * abs(imag(i(vc2p_top))) / omega
let k_c2n = 1e15 * abs(imag(i(vc2n_top))) / omega
let k_cfp = 1e15 * abs(imag(i(vcfp_top))) / omega
let k_cfn = 1e15 * abs(imag(i(vcfn_top))) / omega
alter vc1n_bot acmag = 0

alter vc2p_bot acmag = 1
ac lin 1 1k 1k
let c2p_pf = 1e12 * imag(i(vc2p_top)) / omega
let k_c1p = 1e15 * abs(imag(i(vc1p_top))) / omega
let k_c1n = 1e15 * abs(imag(i(vc1n_top))) / omega
alter vc2p_bot acmag = 0

alter vc2n_bot acmag = 1
ac lin 1 1k 1k
let c2n_pf = 1e12 * imag(i(vc2n_top)) / omega
let k_c1p = 1e15 * abs(imag(i(vc1p_top))) / omega
let k_c1n = 1e15 * abs(imag(i(vc1n_top))) / omega
alter vc2n_bot acmag = 0

alter vcfp_bot acmag = 1
ac lin 1 1k 1k
let cfp_pf = 1e12 * imag(i(vcfp_top)) / omega
let k_c1p = 1e15 * abs(imag(i(vc1p_top))) / omega
let k_c1n = 1e15 * abs(imag(i(vc1n_top))) / omega
alter vcfp_bot acmag = 0

alter vcfn_bot acmag = 1
ac lin 1 1k 1k
let cfn_pf = 1e12 * imag(i(vcfn_top)) / omega
let k_c1p = 1e15 * abs(imag(i(vc1p_top))) / omega
let k_c1n = 1e15 * abs(imag(i(vc1n_top))) / omega
alter vcfn_bot acmag = 0

* Top plate driven: what it sees besides its own capacitor, zero in the schematic
alter vc1p_top acmag = 1
ac lin 1 1k 1k
let c1p_top_ff = 1e15 * (0 - imag(i(vc1p_top) + i(vc1p_bot))) / omega
alter vc1p_top acmag = 0

alter vc1n_top acmag = 1
ac lin 1 1k 1k
let c1n_top_ff = 1e15 * (0 - imag(i(vc1n_top) + i(vc1n_bot))) / omega
alter vc1n_top acmag = 0

alter vc2p_top acmag = 1
ac lin 1 1k 1k
let c2p_top_ff = 1e15 * (0 - imag(i(vc2p_top) + i(vc2p_bot))) / omega
alter vc2p_top acmag = 0

alter vc2n_top acmag = 1
ac lin 1 1k 1k
let c2n_top_ff = 1e15 * (0 - imag(i(vc2n_top) + i(vc2n_bot))) / omega
alter vc2n_top acmag = 0

alter vcfp_top acmag = 1
ac lin 1 1k 1k
let cfp_top_ff = 1e15 * (0 - imag(i(vcfp_top) + i(vcfp_bot))) / omega
alter vcfp_top acmag = 0

alter vcfn_top acmag = 1
ac lin 1 1k 1k
let cfn_top_ff = 1e15 * (0 - imag(i(vcfn_top) + i(vcfn_bot))) / omega

* Figures gathered into the last plot
let c1p_pf = ac1.c1p_pf
let c1n_pf = ac2.c1n_pf
let c2p_pf = ac3.c2p_pf
let c2n_pf = ac4.c2n_pf
let cfp_pf = ac5.cfp_pf
let cfn_pf = ac6.cfn_pf
let c1p_top_ff = ac7.c1p_top_ff
let c1n_top_ff = ac8.c1n_top_ff
let c2p_top_ff = ac9.c2p_top_ff
let c2n_top_ff = ac10.c2n_top_ff
let cfp_top_ff = ac11.cfp_top_ff

* Ratios of pair sums a unit, for C1 of 26 units and C2 and Cf of 12, and mismatch within each pair
let c2_over_c1_per_unit = ((c2p_pf + c2n_pf) / 12) / ((c1p_pf + c1n_pf) / 26)
let cf_over_c1_per_unit = ((cfp_pf + cfn_pf) / 12) / ((c1p_pf + c1n_pf) / 26)
let c1_pair_pct = 200 * (c1p_pf - c1n_pf) / (c1p_pf + c1n_pf)
let c2_pair_pct = 200 * (c2p_pf - c2n_pf) / (c2p_pf + c2n_pf)
let cf_pair_pct = 200 * (cfp_pf - cfn_pf) / (cfp_pf + cfn_pf)

print c1p_pf c1n_pf c2p_pf c2n_pf cfp_pf cfn_pf
print c2_over_c1_per_unit cf_over_c1_per_unit c1_pair_pct c2_pair_pct cf_pair_pct
print c1p_top_ff c1n_top_ff c2p_top_ff c2n_top_ff cfp_top_ff cfn_top_ff

* Largest coupling from a driven node to a virtual ground other than its own capacitor's.
* It acts in parallel with G12, G21 or Gin and adds phase there.
compose aout_vgb values $&ac1.k_c2p $&ac1.k_c2n $&ac1.k_cfp $&ac1.k_cfn $&ac2.k_c2p $&ac2.k_c2n $&ac2.k_cfp $&ac2.k_cfn
compose out_vga values $&ac3.k_c1p $&ac3.k_c1n $&ac4.k_c1p $&ac4.k_c1n
compose in_vga values $&ac5.k_c1p $&ac5.k_c1n $&ac6.k_c1p $&ac6.k_c1n
let cpl_aout_vgb_ff = vecmax(aout_vgb)
let cpl_out_vga_ff = vecmax(out_vga)
let cpl_in_vga_ff = vecmax(in_vga)
print cpl_aout_vgb_ff cpl_out_vga_ff cpl_in_vga_ff
.endc

.end
