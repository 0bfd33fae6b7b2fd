# Reset test failed with every output known

The first reset test stopped at 2 ns with "unknown output", while the values it printed were
all 0 or 1.

## Cause

Icarus 13 returned true for $isunknown on the concatenation of the outputs written inside an
automatic task. A module with the same outputs, tested one by one at the same time, found
none unknown. We did not trace it further inside Icarus.

## Fix

The outputs are gathered into one continuously assigned vector, and the task tests that. A
pytest case removes the reset of one flop in a copy of sq_seq and expects the test to fail.
