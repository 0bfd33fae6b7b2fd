# CONTROL LOGIC

LOGIC_RTL := $(addprefix rtl/,sq_logic.sv sq_regs.sv sq_seq.sv sq_bandsearch.sv sq_lockdet.sv \
                              sq_tri.sv sq_mash11.sv)

.PHONY: synth logic-bench logic-reset

# Mapped netlist for the flow and the power estimate; any latch fails the target.
synth: build/logic/sq_logic.v
build/logic/sq_logic.v: $(LOGIC_RTL) tb/synth.py
	@mkdir -p build/logic
	$(PYTHON) tb/synth.py build/logic > build/logic/synth.part
	mv build/logic/synth.part build/logic/synth.txt
	@cat build/logic/synth.txt

logic-reset: $(LOGIC_RTL) tb/sq_logic_reset_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset.vvp tb/sq_logic_reset_tb.sv $(LOGIC_RTL)
	vvp -n build/logic/reset.vvp

# Every case of the logic bench around the model, outside signoff.
logic-bench: setup
	$(PYTHON) benches/logic.py --folder build/logic/bench
