# lol one microsecond after the library's lock

The first run of the library's channel case (N0 = 10.123, synthetic Blocks, model) stopped on
lol 1.0 us after lock, although the logic bench's cold start at the same channel holds lock.

## Cause

The harness places REF and FB edges only while one of its runs is awaited. After wait_lock
returned, the case read CONTROL straight from the APB driver, and for those three PCLK cycles
no harness run was active. On its next run the harness skipped the REF edges it had missed and
gave one FB edge for the oscillator cycles it had owed, so the detector saw the counts of REF
and FB jump apart by several counts and flagged a slip.

## Fix

Every register access of the cases, through the library or straight from the driver, now runs
with a harness run in the background, which the access stops at the next REF edge. The channel
case then held lock for the 20 us after it, and its settled frequency was 0.03 oscillator
cycles from N0 over 1500 REF cycles.
