CELLS := sq_bias sq_ldo sq_vco sq_ckbuf sq_qdiv sq_div23 sq_pret sq_pfd sq_cp sq_lf
CORNERS := tt_27C_1v80 ss_125C_1v71 ff_n40C_1v89
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all setup netlist headers loop loop-whole test clean
all: netlist headers build/sc_hd.spice build/cosim/sq_loop_cosim.vvp sw

# PYTHON PACKAGES
PY_PACKAGES := numpy scipy control cocotb pytest matplotlib
setup: build/setup.stamp
build/setup.stamp:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PY_PACKAGES)
	touch $@

# LEAF NETLISTS
netlist: $(foreach cell,$(CELLS),$(if $(wildcard xschem/$(cell).sch),build/$(cell).spice))

# xschem wants its own folder under HOME, and several starting in one
# second can cut a netlist short unless undo stays in memory.
build/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sym)
	@mkdir -p build/xschem_home/.xschem
	HOME=$(abspath build/xschem_home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	  -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "$@: netlist cut short"; rm -f $@; exit 1; }

# MODEL HEADERS FOR DEVELOPMENT RUNS
headers: $(CORNERS:%=build/corner/%.spice)
build/corner/%.spice: benches/corner.py
	@mkdir -p build/corner
	$(PYTHON) benches/corner.py $* > $@

# KIT STANDARD CELLS
build/sc_hd.spice:
	@mkdir -p build
	echo ".include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > $@

-include mk/*.mk

# MAIN JOB AND TESTS
# The typical transistor loop, through signoff's own bench run, keeps its plot.
# signoff sim exits 1 while any row of the bench is open, so the job judges its
# own run instead: the bench must print its figures, and every row that is not
# met must stand in signoff/pending.
LOOP_RUN := build/signoff/sinquad.sim.loop/spec
# signoff extracts sq_qdiv with Magic, which crashes when HOME is unset.
SIM_HOME = HOME="$${HOME:-$(abspath build/home)}"
loop: setup all
	@mkdir -p build/home
	$(SIM_HOME) signoff sim signoff/sinquad.toml loop --corner tt_27C_1v80 > build/loop.txt 2>&1; cat build/loop.txt
	@grep -q '^loop tt_27C_1v80: .*locked=' build/loop.txt || { echo "loop: the bench printed no figures"; exit 1; }
	cp $(LOOP_RUN)/loop/tt_27C_1v80/lock.png doc/lock_tt.png
	@open=$$(sed -n 's/^row \([a-z_0-9]*\), \(missed\|not measured\).*/\1/p' build/loop.txt); \
	  echo "Rows still open:" $${open:-none}; \
	  for row in $$open; do grep -q "^sinquad:spec:$$row " signoff/pending || { echo "loop: row $$row is open and not in signoff/pending"; exit 1; }; done

# The whole loop on transistors until it settles, which CI's two runs stand in for
# (36 to 39 minutes a corner in CI); CORNER is one of the configuration's corners.
CORNER ?= tt_27C_1v80
loop-whole: setup all
	@mkdir -p build/home
	$(SIM_HOME) SINQUAD_LOOP_WHOLE=1 signoff sim signoff/sinquad.toml loop --corner $(CORNER) > build/loop_whole_$(CORNER).txt 2>&1; \
	  cat build/loop_whole_$(CORNER).txt

# Every configuration runs whole, and the target fails if either one failed.
CONFIGS := signoff/sinquad.toml signoff/sq_vco.toml signoff/sq_qdiv.toml
test: setup all flow
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
