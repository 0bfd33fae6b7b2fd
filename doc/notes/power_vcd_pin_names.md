# OpenSTA annotated 62 of 11190 pins from the VCD

With the netlist's nets in the VCD (`$dumpvars(1, core)`), read_vcd reported 62 annotated pins
and 11128 unannotated, and report_power gave 2.51 mW for the synthesised netlist. The 62 were
the ports.

## Cause

OpenSTA's VCD reader looks each variable up as a pin, by instance and pin name under the given
scope. A net inside the design is not a pin, so only the top-level nets, which carry the port
names, were found. The other pins took activities propagated from the clocks and the default
input activity.

## Fix

The wrapper dumps one level deeper, `$dumpvars(2, core)`, so every cell's ports are in the VCD
as `core.<instance>.<pin>`. read_vcd then annotated all 11190 pins and the same window gave
3.16 mW. The bench reads report_activity_annotation and fails when more than 1% of the pins
are left without a VCD activity, or when none is annotated.
