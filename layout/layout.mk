MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/sw_ladder.gds

.PHONY: layout

layout: $(LAYOUTS)

# magic exits 0 after a script error, so the log is kept and the output checked
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	@grep -q '^magic drc errors 0$$' $(@D)/$*.log || { tail -20 $(@D)/$*.log; rm -f $@; exit 1; }
	@test -f $@ || { tail -20 $(@D)/$*.log; exit 1; }
