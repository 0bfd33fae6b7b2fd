# Search windows too short for the drawn ring's slow bands

## Symptom

In CI of 383188e the spur bench at ss_125C_1v71 and -40 C stopped with "band 63 at VCTRL
0.813359 V: 4 rising CK edges after 110.014 ns, 5 needed", and the loop bench at ss_125C_1v71
with the same failure on band 32 in its presets.

## Cause

The spur bench's coarse run sized its windows for 0.45 GHz and the loop bench's search trials
for the default 0.7 GHz, with no retry. The drawn ring tunes about 30% below VMID and its bank
is 1.6 times larger, so at the slow corner band 63 runs near 0.4 GHz at VMID and band 32 near
0.6 GHz.

## Fix

The loop bench's trials go through the model bench's search round, which measures a failed
round once more with windows for SEARCH_SLOWEST, now 0.3 GHz, and the spur bench's coarse run is
sized for 0.3 GHz (b5df667). CI of b5df667 measured both runs.
