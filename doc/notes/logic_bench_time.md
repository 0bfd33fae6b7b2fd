# Harness clock stepped back after register access

The registers case failed with "band 32 with override 17". The loop had closed on the override
band, but the watchdog then reset the sequencer, although REF had never been stopped.

## Cause

The harness keeps its own time and places REF and FB edges by relative delays. While the case
wrote registers, 0.5 us passed with only PCLK running. On its next run the harness moved its
time forward, but the fall of the last REF pulse was still pending at the old time, so the next
step went back to it. From then on the harness ran 0.5 us behind the simulator, and the REF
edges it missed looked to the watchdog like a stopped reference.

## Fix

On every run the harness now takes the simulator's time, lowers any clock whose fall is past,
and never steps back. The registers case passed afterwards with no other change.
