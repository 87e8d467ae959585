# lynslowfilter: layouts, benches, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF = signoff run signoff/notch.toml

GENERATOR = layout/make_cell.tcl layout/lsf_common.tcl layout/lsf_mosres.tcl layout/lsf_guardring.tcl
# Segment counts chosen by the hand analysis, and one segment for characterisation
SIZED = $(shell echo 'set sizes [source layout/sizes.tcl]; puts [lsort -unique [lmap position {Gin G12 G21 GQ} {dict get $$sizes $$position n}]]' | tclsh)
SEGMENTS = $(SIZED) 1
QUADS = $(foreach n,$(SEGMENTS),build/mag/lsf_quad_w0p42_l20_n$(n).mag)
CAPMIM = lsf_capmim_c26_12_12_s28p7
RING = lsf_guardring_w10_h10
DIFFPAIRS = lsf_diffpair_w5_l4_f4 lsf_diffpair_w2p5_l20_f4
MIRRORS = lsf_mirror_n_w2_l8_a1_b2 lsf_mirror_p_w2_l8_a1_b2 lsf_mirror_n_w4_l16_a1_b2

CORNERS = tt_27 tt_0 tt_70 ss_0 ss_70 ff_0 ff_70 sf_0 fs_0
corner_tt_27 = -process tt -temp 27
corner_tt_0 = -process tt -temp 0
corner_tt_70 = -process tt -temp 70
corner_ss_0 = -process ss -temp 0 -res high -cap high
corner_ss_70 = -process ss -temp 70 -res high -cap high
corner_ff_0 = -process ff -temp 0 -res low -cap low
corner_ff_70 = -process ff -temp 70 -res low -cap low
corner_sf_0 = -process sf -temp 0
corner_fs_0 = -process fs -temp 0
DEVICEDATA = $(foreach corner,$(CORNERS),build/analysis/devicedata_$(corner).txt)

# OTA device corners: the nine above, the crossings at 70 C and the low supply
corner_sf_70 = -process sf -temp 70
corner_fs_70 = -process fs -temp 70
corner_ss_0_lowv = $(corner_ss_0) -vdd 1.14
corner_ff_70_lowv = $(corner_ff_70) -vdd 1.14
OTACORNERS = $(CORNERS) sf_70 fs_70 ss_0_lowv ff_70_lowv
OTADATA = $(foreach corner,$(OTACORNERS),build/analysis/otadata_$(corner).txt)
# Sizes other than lsf_ota's, for a study, for example OTAPARAMS="vcm=0.9 w5=120 l5=6"
OTAPARAMS = vcm=0.9
# The mismatch samples need the kit's _mm section of the corner's process
mismatch_corner = -process $(word 2,$(corner_$(1)))_mm $(wordlist 3,$(words $(corner_$(1))),$(corner_$(1)))
INTEGRATOR = $(foreach corner,tt_27 ss_0,build/analysis/integrator_$(corner).txt)
OTABENCH = $(foreach corner,$(CORNERS),build/analysis/otabench_$(corner).txt)
OTAOFFSET = $(foreach corner,tt_27 sf_0,build/bench/ota_offset_$(corner).txt)
# Netlists of the biquad around lsf_ota
BIQUAD_NETLISTS = netlist/lsf_ota.spice netlist/lsf_diffpair_w2p5_l20_f4.spice netlist/lsf_mirror_n_w4_l16_a1_b2.spice netlist/$(CAPMIM).spice \
	$(foreach n,$(SIZED),netlist/lsf_quad_w0p42_l20_n$(n).spice netlist/lsf_mosres_w0p42_l20_n$(n).spice)

.PHONY: all layout check-layout bench-quad devicedata otadata otabench ota-offset sizing-build sizing integrator test tests signoff clean

all: layout bench-quad

layout: $(QUADS) build/mag/$(CAPMIM).mag build/mag/$(RING).mag \
	$(foreach cell,$(DIFFPAIRS) $(MIRRORS),build/mag/$(cell).mag)

# The quad generator writes its resistor subcell too
build/mag/lsf_quad_w0p42_l20_n%.mag build/mag/lsf_mosres_w0p42_l20_n%.mag: $(GENERATOR) layout/lsf_quad.tcl
	@mkdir -p build/mag
	LSF_GENERATOR=lsf_quad LSF_PARAMS="w 0.42 l 20 n $*" LSF_OUTDIR=build/mag \
	    $(MAGIC) layout/make_cell.tcl < /dev/null > build/mag/lsf_quad_n$*.out 2>&1 \
	    || { cat build/mag/lsf_quad_n$*.out; exit 1; }

build/mag/$(CAPMIM).mag: layout/make_cell.tcl layout/lsf_common.tcl layout/lsf_capmim.tcl
	@mkdir -p build/mag
	LSF_GENERATOR=lsf_capmim LSF_PARAMS="units {26 12 12} side 28.7" LSF_OUTDIR=build/mag \
	    $(MAGIC) layout/make_cell.tcl < /dev/null > build/mag/lsf_capmim.out 2>&1 \
	    || { cat build/mag/lsf_capmim.out; exit 1; }

build/mag/$(RING).mag: layout/make_cell.tcl layout/lsf_common.tcl layout/lsf_guardring.tcl
	@mkdir -p build/mag
	LSF_GENERATOR=lsf_guardring LSF_PARAMS="width 10 height 10" LSF_OUTDIR=build/mag \
	    $(MAGIC) layout/make_cell.tcl < /dev/null > build/mag/lsf_guardring.out 2>&1 \
	    || { cat build/mag/lsf_guardring.out; exit 1; }

build/mag/lsf_diffpair_w5_l4_f4.mag: PAIR_PARAMS = w 5 l 4 f 4
build/mag/lsf_diffpair_w2p5_l20_f4.mag: PAIR_PARAMS = w 2.5 l 20 f 4
$(foreach cell,$(DIFFPAIRS),build/mag/$(cell).mag): layout/make_cell.tcl layout/lsf_common.tcl layout/lsf_diffpair.tcl
	@mkdir -p build/mag
	LSF_GENERATOR=lsf_diffpair LSF_PARAMS="$(PAIR_PARAMS)" LSF_OUTDIR=build/mag \
	    $(MAGIC) layout/make_cell.tcl < /dev/null > build/mag/$(basename $(@F)).out 2>&1 \
	    || { cat build/mag/$(basename $(@F)).out; exit 1; }

build/mag/lsf_mirror_n_w2_l8_a1_b2.mag: MIRROR_PARAMS = type n w 2 l 8 a 1 b 2
build/mag/lsf_mirror_p_w2_l8_a1_b2.mag: MIRROR_PARAMS = type p w 2 l 8 a 1 b 2
build/mag/lsf_mirror_n_w4_l16_a1_b2.mag: MIRROR_PARAMS = type n w 4 l 16 a 1 b 2
$(foreach cell,$(MIRRORS),build/mag/$(cell).mag): layout/make_cell.tcl layout/lsf_common.tcl layout/lsf_mirror.tcl
	@mkdir -p build/mag
	LSF_GENERATOR=lsf_mirror LSF_PARAMS="$(MIRROR_PARAMS)" LSF_OUTDIR=build/mag \
	    $(MAGIC) layout/make_cell.tcl < /dev/null > build/mag/$(basename $(@F)).out 2>&1 \
	    || { cat build/mag/$(basename $(@F)).out; exit 1; }

# A failed run leaves no table behind, not even the one of an earlier run
bench-quad:
	@mkdir -p build/bench
	@rm -f build/bench/quad_tt_27.txt build/bench/quad_tt_27.txt.part
	tclsh bench/run.tcl bench/quad.sp build/bench/quad_tt_27 > build/bench/quad_tt_27.txt.part \
	    || { rm -f build/bench/quad_tt_27.txt.part; exit 1; }
	mv build/bench/quad_tt_27.txt.part build/bench/quad_tt_27.txt
	@cat build/bench/quad_tt_27.txt

devicedata: $(DEVICEDATA)

# A failed run leaves no table behind, not even the one of an earlier run
build/analysis/devicedata_%.txt: analysis/devicedata.sp bench/run.tcl netlist/lsf_quad_w0p42_l20_n1.spice netlist/lsf_mosres_w0p42_l20_n1.spice
	@mkdir -p build/analysis
	@rm -f $@ $@.part
	tclsh bench/run.tcl $< build/analysis/devicedata_$* $(corner_$*) > $@.part || { rm -f $@.part; exit 1; }
	mv $@.part $@

otadata: $(OTADATA)

# The device figures and the mismatch samples of one corner make one table.
# A failed run leaves no table behind.
build/analysis/otadata_%.txt: analysis/otadata.sp analysis/otaoffset.sp bench/run.tcl
	@mkdir -p build/analysis
	@rm -f $@ $@.part
	{ tclsh bench/run.tcl analysis/otadata.sp build/analysis/otadata_$* $(corner_$*) -params "$(OTAPARAMS)" \
	    && tclsh bench/run.tcl analysis/otaoffset.sp build/analysis/otaoffset_$* $(call mismatch_corner,$*) -params "$(OTAPARAMS)"; } \
	    > $@.part || { rm -f $@.part; exit 1; }
	mv $@.part $@

otabench: $(OTABENCH)

# The biquad with lsf_ota as integrator A, one corner a run.
# A failed run leaves no table behind.
build/analysis/otabench_%.txt: bench/ota.sp bench/run.tcl $(BIQUAD_NETLISTS)
	@mkdir -p build/analysis
	@rm -f $@ $@.part
	tclsh bench/run.tcl $< build/analysis/otabench_$* $(corner_$*) > $@.part || { rm -f $@.part; exit 1; }
	mv $@.part $@

# Input offset of lsf_ota in the loaded integrator, 100 fixed-seed samples
# under the kit's mismatch. A failed run leaves no table behind.
ota-offset: $(OTAOFFSET)

build/bench/ota_offset_%.txt: bench/ota_offset.sp bench/samples.tcl bench/run.tcl $(BIQUAD_NETLISTS)
	@mkdir -p build/bench
	@rm -f $@ $@.part
	tclsh bench/samples.tcl $< build/bench/ota_offset_$* offset_mv 100 $(call mismatch_corner,$*) > $@.part \
	    || { rm -f $@.part; exit 1; }
	mv $@.part $@

# signoff compares the committed copies with the ones built here
sizing-build: $(DEVICEDATA) $(OTADATA) $(OTABENCH)
	tclsh analysis/sizing.tcl -data build/analysis -ota build/analysis -otabench build/analysis \
	    -doc build/analysis/sizing.md -sizes build/analysis/sizes.tcl

sizing: sizing-build
	cp build/analysis/sizing.md doc/sizing.md
	cp build/analysis/sizes.tcl layout/sizes.tcl

# Compensation of the sizing, negative for the cross kind
CCOMP_FF = $(shell echo 'source layout/sizes.tcl; set c [dict get $$lsf_sizes compensation]; puts [expr {[dict get $$c kind] eq "cross" ? -[dict get $$c c_ff] : [dict get $$c c_ff]}]' | tclsh)

integrator: $(INTEGRATOR)

build/analysis/integrator_%.txt: bench/integrator.sp bench/run.tcl layout/sizes.tcl
	@mkdir -p build/analysis
	@rm -f $@ $@.part
	tclsh bench/run.tcl $< build/analysis/integrator_$* $(corner_$*) -params "ccomp_ff=$(CCOMP_FF)" > $@.part \
	    || { rm -f $@.part; exit 1; }
	mv $@.part $@

# Every cell that carries a guard ring or a dummy ring
RINGED = $(foreach n,$(SEGMENTS),lsf_quad_w0p42_l20_n$(n)) $(CAPMIM)

check-layout: layout
	LSF_CHECK_CELLS="$(RINGED)" LSF_MAGDIR=build/mag $(MAGIC) check/check_layout.tcl < /dev/null

tests: layout sizing-build
	tclsh tests/all.tcl

test: tests check-layout signoff

signoff: layout sizing-build
	$(SIGNOFF)

clean:
	rm -rf build
