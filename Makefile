CELLS := sw_comparator sw_opamp sw_bias sw_ladder sw_trim_select
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 8

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/sw_encoder_cosim.so
ENCODER := build/encoder/sw_encoder.spice

.PHONY: all netlists cosim encoder tests signoff check typical clean
.DELETE_ON_ERROR:

all: netlists cosim encoder layout

netlists: $(NETLISTS)
cosim: $(COSIM)
encoder: $(ENCODER)

include layout/layout.mk

# leaf cells
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# regular schematics typed out by their generators
cells/sw_ladder.sch: cells/sw_ladder.tcl cells/schematic.tcl
	tclsh $< $@
cells/sw_trim_select.sch: cells/sw_trim_select.tcl cells/schematic.tcl
	tclsh $< $@
cells/sw_comparator.sch: cells/sw_comparator.tcl cells/schematic.tcl
	tclsh $< $@
cells/sw_opamp.sch: cells/sw_opamp.tcl cells/schematic.tcl
	tclsh $< $@

# encoder for d_cosim; vlnggen takes only .v names, so the sources are copied as such
$(COSIM): rtl/sw_encoder.sv rtl/sw_encoder_cosim.sv
	rm -rf $(@D) && mkdir -p $(@D)
	cp rtl/sw_encoder.sv $(@D)/sw_encoder.v
	cp rtl/sw_encoder_cosim.sv $(@D)/sw_encoder_cosim.v
	cd $(@D) && ngspice vlnggen -- -sv --top-module sw_encoder_cosim sw_encoder_cosim.v sw_encoder.v > vlnggen.log 2>&1
	@test -f $@ || { cat $(@D)/vlnggen.log; exit 1; }

# encoder as standard cells
build/encoder/sw_encoder.v: rtl/sw_encoder.sv rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp SYNTH_OUT=$@ yosys -q -l build/encoder/synth.log -c rtl/synth.tcl

$(ENCODER): build/encoder/sw_encoder.v rtl/netlist_spice.tcl
	tclsh rtl/netlist_spice.tcl $< $(KIT_CELLS) $@

# own measurement code
tests: all
	python3 -m pytest -q tests

# sign-off of every configuration
signoff: all
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

check: tests signoff
	@echo "signoff/pending:"; cat signoff/pending

# the converter at typical on a slow ramp, printing its codes
typical: all
	signoff sim signoff/speedwindow.toml ramp --corner tt --out build/signoff/typical
	@grep -E '^(ramp codes|ramp faults|step to)' build/signoff/typical/spec/ramp/tt/post.log

clean:
	rm -rf build
