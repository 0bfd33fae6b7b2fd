# DRAWN LAYOUT
# Magic runs each drawing script from the project root and writes the .mag and the GDS
# into build/layout. The scripts are rerun every time because they take seconds.
# Magic gets a HOME of its own because it crashes (exit 139) when HOME is unset.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png layout-vco-png
DRAWN := sq_qdiv sq_vco
layout:
	@mkdir -p build/layout
	@for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.mag build/layout/$$cell.gds; \
	  echo "magic layout/$$cell.tcl"; \
	  HOME=$(abspath build/layout) magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl \
	    < /dev/null > build/layout/magic_$$cell.log 2>&1; \
	  if grep -q '^Error\|invalid command\|can.t read' build/layout/magic_$$cell.log \
	    || ! test -s build/layout/$$cell.gds || ! test -s build/layout/$$cell.mag; then \
	    cat build/layout/magic_$$cell.log; echo "layout: Magic failed on $$cell"; exit 1; fi; \
	done

layout-png: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/sq_qdiv.gds -rd png=doc/layout_qdiv.png

layout-vco-png: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/sq_vco.gds -rd png=doc/layout_vco.png

# sq_vco's layout is compared with its schematic less the estimated wire loads (cw_*),
# whose place the extraction takes in every bench.
build/drawn/sq_vco.spice: build/sq_vco.spice
	@mkdir -p $(@D)
	grep -v '^cw_' $< > $@

# The benches simulate sq_vco's extraction with each group of parallel fingers as one
# device of m fingers. Band 0 and band 63 come out the same to 1 ppm in the ring-alone
# bench, in half the time, because the ring's 273 fingers became 59 devices.
build/merged/sq_vco.spice: layout build/drawn/sq_vco.spice layout/merge_fingers.py
	@mkdir -p $(@D)
	HOME=$(abspath build/layout) signoff extract signoff/sq_vco.toml sq_vco -D extracted= \
	  > $(@D)/extract.log 2>&1 || { cat $(@D)/extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/sq_vco.spice $@

all: layout build/drawn/sq_vco.spice build/merged/sq_vco.spice
