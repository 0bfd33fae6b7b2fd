# sq_div23 dropped a count at /2 from charge sharing

## Symptom

The first cut of sq_div23, run alone as the end cell with P low, divided by 1.5 instead of 2 at
2.2 GHz, while it divided correctly at 3 GHz and above. Every second CKOUT pulse was a runt that
reached only 1.2 V on qb, and the loading cell counted it.

## Cause

The first stage of the swallow flip-flop is a clocked OAI gate. Its clock PMOS sat at the top of
the pull-up stack, next to VDD. While CKIN was high, the internal stack nodes stayed at VDD, and
when qb fell the qb PMOS connected them to xa. Charge sharing lifted xa to about 1 V, enough for
the second stage to discharge ya during the same high phase, so qb was pulled back up before
the next clock edge. At higher frequencies the high phase was too short for this to complete,
which hid the fault.

## Fix

The clock PMOS of both first stages is now placed next to the output node (xa, xb), with the
logic PMOS between it and VDD. With CKIN high the stack is cut off at xa, so no charge reaches
it. After the change the cell divides by 2 and 3 correctly from 0.25 GHz to 3.9 GHz at
tt_27C_1v80 (benches/dev/div23_fmax.spice).
