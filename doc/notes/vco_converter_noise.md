# The resized ring took the jitter past 25 ps

## Symptom

With the drawn ring at A4's sizes and the pump halved, the model bench at tt_27C_1v80 gave
25.4 ps at the worst channel (N0 = 9.3333) against the specification's 25 ps. The ring's bias
share was 14.5 ps, against 11.0 ps on the schematic ring.

## Cause

MPCC, 1.5 times as wide for a wider tuning, mirrored the converter (MNC, MPC and RC) 1:18, so
the converter's own noise reached the ring 1.5 times larger than before, and the drawn ring's
gain is 1.5 to 2 times the schematic ring's.

## Fix

The converter runs at twice its current at the same density (MNC 16 fingers, MPC 4 fingers, RC
97.5 um), so MPCC mirrors it 1:9 at the same gain and its noise referred to VCTRL is about 1.4
times lower (e5107ce). The ring alone gives the same range to 0.1%, and the model bench gives
24.6 ps with a bias share of 13.0 ps (CI of b5df667).
