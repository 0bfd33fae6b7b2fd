# The stock flow's netlist has no state register to probe

The harness reads the sequencer's state as `dut.seq.state` on every REF edge. The first
wrapper probed the flip-flops that the netlist names after `seq.state`. That works on the
netlist of `make synth`, but the stock flow's synthesis (1_2_yosys.v) holds only bits 0 to 2.

## Cause

Bit 3 is set in FAIL alone, and cal_fail is registered from the same next-state bit. Yosys
merged the two flip-flops, so bit 3 is the cal_fail output and has no name of its own. Any
later buffering may rename the others too.

## Fix

The RTL of sq_logic runs beside the netlist in the same simulation, on the same inputs, and
gives the state. Every output of the two is compared on its own domain's clock edge (the REF
outputs on clk_ref, P on clk_fb, the bus on PCLK) once reset is released, and the run fails on
any difference. The netlist's outputs still drive the loop model. A copy of the synthesised
netlist whose QDIV_RSTB falls in lock, which the loop model never sees, differed on 1226 edges
and failed the run (a pytest case keeps this), and the unchanged netlists of `make synth` and
of the stock flow's synthesis passed with no difference.

The wrapper's inputs must start unknown. With `rst_n` declared as 0 the first assignment of 0
made no falling edge, the RTL's registers stayed unknown, and the harness stopped at its first
REF edge with "state is XXXX". Before reset the netlist's unknowns also reach PRDATA where the
RTL's do not, which is why the comparison waits for reset.
