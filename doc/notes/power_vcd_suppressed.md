# Gate-level run wrote no VCD

The first activity run of the power bench passed its test but left no window.vcd. Icarus
printed "VCD info: dumping is suppressed" when the wrapper called $dumpfile.

## Cause

The cocotb runner for Icarus passes `-none` to vvp unless its own `waves` option is set, and
that option dumps every net from time zero through the whole run (about 35 us here, most of it
before lock).

## Fix

tb/power_activity.py sets SIM_CMD_SUFFIX to `-vcd`, which the runner appends after `-none`,
and vvp keeps the last format it is given. The wrapper still opens the dump itself when the
window starts, so the VCD holds the 10.24 us in SPREAD alone. The bench fails when the VCD is
missing or empty.
