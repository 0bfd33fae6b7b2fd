# OpenSTA crashed on the fanout count

The first per-corner timing session after the flow ended with a segmentation fault, in both
sta and openroad, as soon as `sta::max_fanout_violation_count` ran. The slack and slew lines
had been written, so the report was cut short, and the flow target failed.

## Cause

The fanout checker is built only when a fanout limit is first asked for. The flow's own
metrics ask for `sta::max_fanout_check_limit` before the count, which is why the same count
works inside the flow. Setting a limit with set_max_fanout in the session did not help.

## Fix

flow/corner.tcl now prints the slew, capacitance and fanout limits before the three counts,
and the count returns. Neither the Liberty files nor the SDC set a fanout limit, so the
report shows 1e30 and the fanout count stays at zero by construction.
