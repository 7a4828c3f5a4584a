CELLS := sw_comparator sw_opamp sw_bias sw_ladder sw_trim_select
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# at most eight simulations at once in all
JOBS ?= 8
SIGNOFF ?= signoff
MACRO ?= signoff/speedwindow.toml

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN_NETLISTS := build/netlist/drawn/sw_comparator.spice build/netlist/drawn/sw_array.spice
COSIM := build/cosim/sw_encoder_cosim.so
ENCODER := build/encoder/sw_encoder.spice

.PHONY: all netlists cosim encoder tests signoff check typical crossings clean
.DELETE_ON_ERROR:

all: netlists cosim encoder layout

netlists: $(NETLISTS) $(DRAWN_NETLISTS)
cosim: $(COSIM)
encoder: $(ENCODER)

include layout/layout.mk

# leaf cells
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# a drawn cell's schematic for LVS holds no estimated wire loads, which are its only ideal capacitors
build/netlist/drawn/%.spice: build/netlist/%.spice
	@mkdir -p $(@D)
	grep -v '^C' $< > $@
build/netlist/drawn/sw_array.spice: netlist/sw_array.spice
	@mkdir -p $(@D)
	grep -iv '^c' $< > $@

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

# sign-off of every configuration: the other configurations side by side, with the workers that
# BLOCK_WORKERS gives them (eight in all) and one for each of the rest, then the macro's with JOBS
BLOCK_WORKERS ?= sw_array:3 speedwindow_drawn:3 sw_comparator:1 sw_ladder:1
signoff: all
	@mkdir -p build/logs
	@jobs=""; \
	for config in $(filter-out $(MACRO),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		workers=1; for entry in $(BLOCK_WORKERS); do [ $${entry%%:*} = $$name ] && workers=$${entry#*:}; done; \
		$(SIGNOFF) run $$config -j $$workers > build/logs/$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	status=0; \
	for job in $$jobs; do \
		wait $${job%%:*} || status=1; \
		cat build/logs/$${job#*:}.log; \
	done; \
	$(SIGNOFF) run $(MACRO) -j $(JOBS) || status=1; \
	exit $$status

check: tests signoff
	@echo "signoff/pending:"; cat signoff/pending

# the converter at typical on a slow ramp, printing its codes
typical: all
	signoff sim signoff/speedwindow.toml ramp --corner tt --out build/signoff/typical
	@grep -E '^(ramp codes|ramp faults|step to)' build/signoff/typical/spec/ramp/tt/post.log

# shortest bench of each block at the crossings of the ranges, outside CI
CROSSING_CORNERS := ss_rc_typical ff_rc_typical_low_supply ff_rc_low_low_supply ff_rc_high ff_rc_high_low_supply ss_rc_low
CROSSING_BENCHES := thresholds servo_loop buffer_loop bias_loop ladder_taps
CROSSING_TRIMMED := servo_loop buffer_loop
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=$(bench).%)) \
	$(foreach bench,$(CROSSING_TRIMMED),$(foreach corner,tt ss ff,$(bench).$(corner).trim0 $(bench).$(corner).trim31))

crossings: netlists layout
	rm -rf build/crossings
	@mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit.txt
	$(MAKE) -j 2 $(CROSSING_RUNS:%=build/crossings/%.log)
	python3 bench/crossings.py build/crossings doc/crossings.md

# A run that fails leaves its log for the table and does not stop the others.
build/crossings/%.log:
	@mkdir -p $(@D)
	-/usr/bin/time -f '%U %S' -o build/crossings/$*.time signoff sim \
		$(if $(filter ladder_taps.%,$*),bench/crossings_ladder.toml,bench/crossings.toml) \
		$(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		$(patsubst trim%,--at trim=%,$(word 3,$(subst ., ,$*))) \
		--samples 0 -j 1 --out build/crossings/$* > $@ 2>&1

clean:
	rm -rf build

# encoder benches, each printing its figures
.PHONY: logic flow
logic:
	signoff sim signoff/speedwindow.toml logic_bench --out build/signoff/logic_bench
	signoff sim signoff/speedwindow.toml logic_reset --out build/signoff/logic_reset

# the encoder through the stock OpenROAD flow; the routed GDS lands in build/flow
flow:
	sh flow/run.sh

# real-number model, outside CI: parameter files from model_check at each corner, then the
# model's histogram linearity and trim yield
MODEL_CORNERS := tt ss ff
MODEL_RUN ?= build/model_check
SIGNOFF_RUN ?= build/signoff/speedwindow
SIGNOFF_RUN_NAME ?= $(SIGNOFF_RUN)
RUN_TREE ?= commit $(shell git describe --always --dirty)
YIELD_PARTS ?= 1000
PARAMETERS_NOTE ?= written by make model-parameters

.PHONY: model-parameters histogram yield

model-parameters: netlists cosim layout
	@mkdir -p model/parameters $(dir $(MODEL_RUN))
	for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/speedwindow.toml model_check --corner $$corner -j 1 --out $(MODEL_RUN)/$$corner \
			> $(MODEL_RUN)-$$corner.log 2>&1 || { tail -20 $(MODEL_RUN)-$$corner.log; exit 1; }; \
		cp $(MODEL_RUN)/$$corner/spec/model_check/$$corner/sw_model.par model/parameters/$$corner.par; \
	done

histogram:
	python3 model/histogram.py --parameters model/parameters --markdown doc/histogram.md \
		--plot doc/histogram.png --work build/histogram --tree "$(RUN_TREE)" \
		--parameters-note "$(PARAMETERS_NOTE)"

yield:
	python3 model/trim_yield.py --parameters model/parameters --run $(SIGNOFF_RUN) \
		--run-name "$(SIGNOFF_RUN_NAME)" --parts $(YIELD_PARTS) --markdown doc/yield.md \
		--work build/yield --tree "$(RUN_TREE)" --parameters-note "$(PARAMETERS_NOTE)"
