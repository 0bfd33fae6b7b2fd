# Lock detector passed a 0.5% offset

The first detector asserted lock when |D| <= 1 for 512 REF cycles, as planned. With FB held
0.5% fast after the loop closed, it never locked in the first runs, but after the harness began
to start the oscillator at a random divider phase it asserted lock 5.16 us after the loop closed
(offset case, synthetic Blocks, model).

## Cause

The window |D| <= 1 holds three values. The divide of 15 still runs for the first FB cycles
after the loop closes, so D starts near -1, and a drift of one count every 200 cycles then
passes -1, 0 and +1 before it reaches +2. That takes up to 600 cycles, more than 512, so any
offset up to about 0.59% can lock once. A drift that starts at 0, after a slip has cleared D,
trips after 400 cycles, which is why the first runs missed it.

## Fix

In lock D takes at most two adjacent values, because the MASH moves each FB edge by about one
oscillator period and no more. The lock count now also restarts when D has spanned three values
since the count began. A 0.5% offset drifts 2.56 counts in 512 cycles and can no longer lock.
The cold starts still lock after the same 512 cycles.

The offset case now runs four start phases, each watched for 1536 cycles. The earlier detector,
put back in a scratch copy, fails it at the first phase.
