# DRAWN LAYOUT
# Magic runs each drawing script from the project root and writes the .mag and the GDS
# into build/layout. The scripts are rerun every time because they take seconds.
# Magic gets a HOME of its own because it crashes (exit 139) when HOME is unset.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png layout-vco-png
layout:
	@mkdir -p build/layout
	rm -f build/layout/sq_qdiv.mag build/layout/sq_qdiv.gds
	HOME=$(abspath build/layout) magic -dnull -noconsole -rcfile $(MAGICRC) layout/sq_qdiv.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -q '^Error\|invalid command\|can.t read' build/layout/magic.log || ! test -s build/layout/sq_qdiv.gds \
	  || ! test -s build/layout/sq_qdiv.mag; then cat build/layout/magic.log; echo "layout: Magic failed"; exit 1; fi
	rm -f build/layout/sq_vco.mag build/layout/sq_vco.gds
	HOME=$(abspath build/layout) magic -dnull -noconsole -rcfile $(MAGICRC) layout/sq_vco.tcl < /dev/null > build/layout/magic_vco.log 2>&1
	@if grep -q '^Error\|invalid command\|can.t read' build/layout/magic_vco.log || ! test -s build/layout/sq_vco.gds \
	  || ! test -s build/layout/sq_vco.mag; then cat build/layout/magic_vco.log; echo "layout: Magic failed on sq_vco"; exit 1; fi

layout-png: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/sq_qdiv.gds -rd png=doc/layout_qdiv.png

layout-vco-png: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/sq_vco.gds -rd png=doc/layout_vco.png

# sq_vco's layout is compared with its schematic less the estimated wire loads (cw_*),
# which the benches of signoff/sinquad.toml keep until they simulate the extraction.
build/drawn/sq_vco.spice: build/sq_vco.spice
	@mkdir -p $(@D)
	grep -v '^cw_' $< > $@

all: layout build/drawn/sq_vco.spice
