# Refused table write seemed to reach the REF domain

The first run of the pump_table_write case stopped on "a refused write reached the REF domain"
(synthetic Blocks, model), although PUMP_TABLE still read the accepted table afterwards.

## Cause

The case sampled config_request right after the accepted write of the first table, then wrote
the four values that do not fit. The accepted write only marks the configuration dirty, and
config_request toggles on a later PCLK edge, so the toggle that the case saw came from the
accepted write and not from a refused one.

## Fix

The case runs 0.5 us after the accepted write before it samples config_request, as
out_of_range_writes already does after reset. The refused writes then left it unchanged. A copy
of sq_regs that accepts every PUMP_TABLE write fails the case, and so does one that leaves the
table out of the REF copy.
