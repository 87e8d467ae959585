# lynslowfilter: layouts, benches, tests and sign-off

PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF = signoff run signoff/notch.toml

GENERATOR = layout/make_cell.tcl layout/lsf_common.tcl layout/lsf_mosres.tcl
SEGMENTS = 13 9 1
QUADS = $(foreach n,$(SEGMENTS),build/mag/lsf_quad_w0p42_l20_n$(n).mag)

.PHONY: all layout bench-quad test tests signoff clean

all: layout bench-quad

layout: $(QUADS)

# The quad generator writes its resistor subcell too
build/mag/lsf_quad_w0p42_l20_n%.mag build/mag/lsf_mosres_w0p42_l20_n%.mag: $(GENERATOR) layout/lsf_quad.tcl
	@mkdir -p build/mag
	LSF_GENERATOR=lsf_quad LSF_PARAMS="w 0.42 l 20 n $*" LSF_OUTDIR=build/mag \
	    $(MAGIC) layout/make_cell.tcl < /dev/null > build/mag/lsf_quad_n$*.out 2>&1 \
	    || { cat build/mag/lsf_quad_n$*.out; exit 1; }

bench-quad:
	@mkdir -p build/bench
	tclsh bench/run.tcl bench/quad.sp build/bench/quad_tt_27 > build/bench/quad_tt_27.txt
	@cat build/bench/quad_tt_27.txt

tests: layout
	tclsh tests/all.tcl

test: tests signoff

signoff: layout
	$(SIGNOFF)

clean:
	rm -rf build
