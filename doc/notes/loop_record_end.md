# Loop bench paired the last FB edge with the wrong REF edge

The first `signoff run` of the loop at tt_27C_1v80 printed `locked = 0` for a loop that was
locked: the count difference was 0, VCTRL's running mean moved 2.5 mV, and the raw phase error
averaged 72 ps, yet the worst 16-cycle mean of the corrected phase error read 603 ps.

The record ends at 3.2 us, 10 ns after the last REF edge but one, and the last FB edge fell
0.05 ns before the end. Its own REF edge lies past the record, so the nearest REF edge was the
one 9.95 ns earlier, and that single 9.95 ns error moved the last 16-cycle mean by 620 ps.

FB edges outside the REF record, more than half a reference period before its first edge or
after its last, are now dropped before pairing. A pytest case puts one such edge at each end of
a locked record and expects the same figure. The same record then reads locked, with a worst
mean phase error of -33 ps.
