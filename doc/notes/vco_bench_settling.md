# Band steps read wrong with a short settling time

The first tuning bench counted 12 CK cycles after 10 ns. Adjacent band steps then scattered
between 1.2% and 2.6% where the bank is smooth, and a repeat with 25 ns and 30 cycles moved one
step from 1.23% to 1.83%. The ring's bias nodes and the level shifter's AC-coupled input are
still settling at 10 ns, and the drift is a fair part of a 1.5% step.

The bench now waits 20 ns and counts 16 cycles, which agrees with the long run within 0.1%.
