# STOCK OPENROAD FLOW ON THE LOGIC
# The flow writes only under build/flow and runs on two threads unless
# NUM_CORES is given. A failed run leaves no result behind, so the next
# make starts it again.

FLOW_RESULTS := build/flow/results/sky130hd/sq_logic/base
FLOW_RTL := $(addprefix rtl/,sq_logic.sv sq_regs.sv sq_seq.sv sq_bandsearch.sv sq_lockdet.sv \
                             sq_tri.sv sq_mash11.sv)

.PHONY: flow
flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: $(FLOW_RTL) $(addprefix flow/,run.sh config.mk sq_logic.sdc post_cts.tcl corner.tcl)
	flow/run.sh || { rm -f $@; exit 1; }
	@touch $@

# The routed logic's picture in doc/, from the flow's own final image
.PHONY: flow-png
flow-png: $(FLOW_RESULTS)/6_final.odb
	$(PYTHON) flow/plot.py build/flow/reports/sky130hd/sq_logic/base/final_all.webp.png doc/layout_logic.png
