# DRAWN LAYOUT
# Magic runs the drawing script from the project root and writes the .mag and the GDS
# into build/layout. The script is rerun every time because it takes seconds.
# Magic gets a HOME of its own because it crashes (exit 139) when HOME is unset.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
layout:
	@mkdir -p build/layout
	rm -f build/layout/sq_qdiv.mag build/layout/sq_qdiv.gds
	HOME=$(abspath build/layout) magic -dnull -noconsole -rcfile $(MAGICRC) layout/sq_qdiv.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -q '^Error\|invalid command\|can.t read' build/layout/magic.log || ! test -s build/layout/sq_qdiv.gds \
	  || ! test -s build/layout/sq_qdiv.mag; then cat build/layout/magic.log; echo "layout: Magic failed"; exit 1; fi

layout-png: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/sq_qdiv.gds -rd png=doc/layout_qdiv.png

all: layout
