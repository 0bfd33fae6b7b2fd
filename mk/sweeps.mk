# LONG RUNS OUTSIDE CI
# The cold start of sq_core (both end bands) and the pump under the modulator's
# pattern (2000 cycles a channel) take 12 to 87 minutes a run, too long for CI's
# time. They run at the locked corners with the extracted sq_qdiv and sq_vco, and
# every run leaves its printed figures, failures too. make -j6 startup runs them
# side by side.

SWEEP_DIR := build/sweeps
STARTUP_RUNS := $(foreach corner,$(CORNERS),$(foreach band,0 63,$(SWEEP_DIR)/startup/$(corner)/b$(band)/result))
PATTERN_RUNS := $(foreach n0,10.001 9.37,$(SWEEP_DIR)/pattern/tt_27C_1v80/n$(n0)/result)
SWEEP_DRAWN := sq_qdiv sq_vco
SWEEP_CELLS := $(filter-out $(SWEEP_DRAWN),$(CELLS))

.PHONY: startup pattern sweeps-always

startup: $(STARTUP_RUNS)
	@cat $^
	@! grep -q ' failed' $^

pattern: $(PATTERN_RUNS)
	@cat $^
	@! grep -q ' failed' $^

# The drawn cells are extracted as signoff extracts them for its own benches.
$(SWEEP_DIR)/cells.spice: netlist layout build/drawn/sq_vco.spice build/merged/sq_vco.spice
	@mkdir -p $(@D) build/home
	$(SIM_HOME) signoff extract signoff/sinquad.toml $(SWEEP_DRAWN) > $(SWEEP_DIR)/extract.log 2>&1 \
	  || { cat $(SWEEP_DIR)/extract.log; exit 1; }
	@{ echo "* leaf cells, $(SWEEP_DRAWN) extracted"; \
	  for cell in $(SWEEP_CELLS); do echo ".include \"$(CURDIR)/build/$$cell.spice\""; done; \
	  for cell in $(SWEEP_DRAWN); do echo ".include \"$(CURDIR)/build/extracted/$$cell.spice\""; done; } > $@

$(SWEEP_DIR)/spice/.spiceinit:
	@mkdir -p $(@D)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set numdgt=10' \
	  'set ngbehavior=hsa' > $@

$(STARTUP_RUNS) $(PATTERN_RUNS): $(CORNERS:%=build/corner/%.spice) $(SWEEP_DIR)/cells.spice \
                                 $(SWEEP_DIR)/spice/.spiceinit build/sc_hd.spice

# The stem is BENCH/CORNER/POINT. A run that fails writes the last line the bench
# gave on stderr, and the recipe still succeeds so the others go on.
$(SWEEP_DIR)/%/result: sweeps-always
	@rm -rf $(@D) && mkdir -p $(@D)
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); point=$(word 3,$(subst /, ,$*)); \
	case $$bench in \
	  startup) command="benches/startup.py --bands $${point#b}";; \
	  pattern) command="benches/pump_pattern.py --n0 $${point#n}";; \
	esac; \
	start=$$(date +%s); \
	SPICE_USERINIT_DIR=$(CURDIR)/$(SWEEP_DIR)/spice \
	SIGNOFF_HEADER=$(CURDIR)/build/corner/$$corner.spice \
	SIGNOFF_NETLIST=$(CURDIR)/$(SWEEP_DIR)/cells.spice \
	SIGNOFF_DIR=$(CURDIR)/$(@D) SIGNOFF_CORNER=$$corner \
	SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' build/corner/$$corner.spice) \
	$(PYTHON) $$command > $(@D)/stdout.txt 2> $(@D)/stderr.txt; \
	code=$$?; \
	minutes=$$(awk "BEGIN { printf \"%.1f\", ($$(date +%s) - $$start) / 60 }"); \
	if [ $$code -eq 0 ]; then status="passed"; else \
	  status="failed, exit $$code: $$(grep -v '^[[:space:]]*$$' $(@D)/stderr.txt | tail -n 1)"; fi; \
	{ echo "$$bench $$corner $$point $$status, $$minutes minutes"; sed 's/^/  /' $(@D)/stdout.txt; } > $@

sweeps-always:
