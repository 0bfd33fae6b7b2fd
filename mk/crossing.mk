# CROSSINGS OUTSIDE CI
# Slow and cold, fast and hot at low supply, and the passives against the
# transistors, on the osc, spur and model benches. Every run leaves a result
# line, failures too, and the target fails at the end if any run did.
# make -j2 crossing runs two benches at a time, each with one ngspice.

CROSSINGS := ss_n40C_1v71 ff_125C_1v71 ff_n40C_1v89_rc_high ss_125C_1v71_rc_low
CROSSING_BENCHES := model osc spur
CROSSING_DIR := build/crossing

# process, VDD, temperature, res, cap
CROSSING_ss_n40C_1v71 := ss 1.71 -40 high high
CROSSING_ff_125C_1v71 := ff 1.71 125 low low
CROSSING_ff_n40C_1v89_rc_high := ff 1.89 -40 high high
CROSSING_ss_125C_1v71_rc_low := ss 1.71 125 low low

# A run is stopped after its bench's minutes in signoff/sinquad.toml, as
# signoff would stop it, because an oscillator point can stall for good.
CROSSING_MINUTES_osc := 30
CROSSING_MINUTES_spur := 20
CROSSING_MINUTES_model := 30

CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=$(CROSSING_DIR)/%/$(bench)/result))

.PHONY: crossing $(CROSSINGS:%=crossing-%) crossing-always

crossing: $(CROSSING_RUNS)
$(foreach name,$(CROSSINGS),$(eval crossing-$(name): $(CROSSING_BENCHES:%=$(CROSSING_DIR)/$(name)/%/result)))
crossing $(CROSSINGS:%=crossing-%):
	@cat $^
	@! grep -q ' failed ' $^

# HEADERS, CELLS AND START-UP FILE
$(CROSSING_DIR)/%/header.spice: benches/corner.py
	@mkdir -p $(@D)
	$(PYTHON) benches/corner.py $* $(word 3,$(CROSSING_$*)) --process $(word 1,$(CROSSING_$*)) \
	  --vdd $(word 2,$(CROSSING_$*)) --res $(word 4,$(CROSSING_$*)) --cap $(word 5,$(CROSSING_$*)) > $@

# The cells that the sign-off configuration draws, extracted as signoff extracts
# them for its own runs. One extraction serves every bench, so that parallel
# runs never write the same netlist.
$(CROSSING_DIR)/extract.log: signoff/sinquad.toml netlist layout build/drawn/sq_vco.spice build/merged/sq_vco.spice
	@mkdir -p $(@D) build/home
	$(SIM_HOME) signoff extract signoff/sinquad.toml $$($(PYTHON) -c 'import tomllib; \
	    cells = tomllib.load(open("signoff/sinquad.toml", "rb")).get("cell", []); \
	    print(*[cell["name"] for cell in cells if cell.get("layout")])') > $@.part 2>&1 \
	  || { cat $@.part; rm -f $@.part; exit 1; }
	mv $@.part $@

# The bench's own cell list, read from the sign-off configuration, with the
# drawn cells' extractions in place of their schematics.
$(CROSSING_DIR)/cells_%.spice: signoff/sinquad.toml $(CROSSING_DIR)/extract.log \
                               $(foreach cell,$(CELLS),$(if $(wildcard xschem/$(cell).sch),build/$(cell).spice))
	@mkdir -p $(@D)
	@echo "* The cells of bench $*" > $@.part
	@for path in $$($(PYTHON) -c 'import sys, tomllib; \
	    config = tomllib.load(open("signoff/sinquad.toml", "rb")); \
	    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}; \
	    print(*[f"build/extracted/{cell}.spice" if cell in drawn else f"build/{cell}.spice" \
	            for bench in config["bench"] if bench["name"] == sys.argv[1] for cell in bench["cell"]])' $*); do \
	  echo ".include \"$(CURDIR)/$$path\"" >> $@.part; done
	@grep -q '^\.include' $@.part || { echo "$@: bench $* lists no cells"; rm -f $@.part; exit 1; }
	mv $@.part $@

# The lines signoff gives ngspice for its own runs, so that the decks are read
# the same way here as at the locked corners.
$(CROSSING_DIR)/spice/.spiceinit:
	@mkdir -p $(@D)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set numdgt=10' \
	  'set ngbehavior=hsa' "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )" > $@

# RUNS
$(CROSSING_RUNS): $(CROSSINGS:%=$(CROSSING_DIR)/%/header.spice) \
                  $(CROSSING_BENCHES:%=$(CROSSING_DIR)/cells_%.spice) $(CROSSING_DIR)/spice/.spiceinit

# The stem is NAME/BENCH. A run that fails writes its reason, the last line the
# bench gave on stderr, and the recipe still succeeds so the others go on.
$(CROSSING_DIR)/%/result: crossing-always
	@rm -rf $(@D) && mkdir -p $(@D)
	@echo "crossing $(*D) $(*F) started $$(date -u +%H:%M) UTC"
	@start=$$(date +%s); \
	SPICE_USERINIT_DIR=$(CURDIR)/$(CROSSING_DIR)/spice \
	SIGNOFF_HEADER=$(CURDIR)/$(CROSSING_DIR)/$(*D)/header.spice \
	SIGNOFF_NETLIST=$(CURDIR)/$(CROSSING_DIR)/cells_$(*F).spice \
	SIGNOFF_DIR=$(CURDIR)/$(@D) \
	SIGNOFF_CORNER=$(*D) \
	SIGNOFF_PROCESS=$(word 1,$(CROSSING_$(*D))) \
	SIGNOFF_VDD=$(word 2,$(CROSSING_$(*D))) \
	SIGNOFF_TEMP=$(word 3,$(CROSSING_$(*D))) \
	SIGNOFF_SEED=1 \
	timeout $(CROSSING_MINUTES_$(*F))m $(PYTHON) benches/$(*F).py > $(@D)/stdout.txt 2> $(@D)/stderr.txt; \
	code=$$?; \
	minutes=$$(awk "BEGIN { printf \"%.1f\", ($$(date +%s) - $$start) / 60 }"); \
	if [ $$code -eq 0 ]; then \
	  echo "$(*D) $(*F) passed $$minutes" > $@; \
	elif [ $$code -eq 124 ]; then \
	  echo "$(*D) $(*F) failed $$minutes stopped after $(CROSSING_MINUTES_$(*F)) minutes" > $@; \
	else \
	  reason=$$(grep -v '^[[:space:]]*$$' $(@D)/stderr.txt | tail -n 1); \
	  echo "$(*D) $(*F) failed $$minutes exit $$code: $${reason:-no message}" > $@; \
	fi; \
	cat $@

crossing-always:
