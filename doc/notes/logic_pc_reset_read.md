# pc read 2 after reset in quarter 0

The first run of the pump_code_by_quarter case stopped on "pc 2 after reset, not 1" in its first
cold start (band 13, synthetic Blocks, model). The reset test in Icarus saw pc known and the
registers case saw the right code.

## Cause

The case took the first change of pc after reset release as its reset value. pc does not change
on release, so the first change it found was the one at the end of the search, to quarter 0's
code of 2.

## Fix

The case takes the last level of pc recorded at or before release. It then read 1, the reset
table's code for band 32. The case also fails on copies of sq_logic that read the table's
quarters reversed, swap a code's two bits, never take the table, or let pc follow the trial
bands.
