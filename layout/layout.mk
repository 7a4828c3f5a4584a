MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/sw_ladder.gds build/layout/sw_comparator.gds build/layout/sw_array.gds

.PHONY: layout pictures

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	@grep -q '^magic drc errors 0$$' $(@D)/$*.log || { tail -20 $(@D)/$*.log; rm -f $@; exit 1; }
	@test -f $@ || { tail -20 $(@D)/$*.log; exit 1; }

# the core reads its leaves from their GDS
build/layout/sw_array.gds: build/layout/sw_ladder.gds build/layout/sw_comparator.gds

# pictures of the drawn cells in doc/, outside CI
pictures: $(LAYOUTS)
	$(PYTHON_EXE) layout/picture.py build/layout/sw_ladder.gds doc/sw_ladder_layout.png 900
	$(PYTHON_EXE) layout/picture.py build/layout/sw_comparator.gds doc/sw_comparator_layout.png 700
	$(PYTHON_EXE) layout/picture.py build/layout/sw_array.gds doc/sw_array_layout.png 1200
