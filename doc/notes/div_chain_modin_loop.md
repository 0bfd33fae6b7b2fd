# sq_fbdiv loses counts above 2.2 GHz while sq_div23 alone reaches 3.9 GHz

## Symptom

With static P, sq_fbdiv divides every N from 8 to 15 correctly at 1 GHz and 2.2 GHz at
tt_27C_1v80, but at 2.6 GHz it gives periods of about 5 and 6.3 input cycles for N = 11 and 15.
At ss_125C_1v71 it is correct at 1.9 GHz and fails in the same way at 2.2 GHz. sq_div23 alone, as
the end cell with MODIN high, divides by 2 and 3 up to 3.9 GHz at tt and 3.3 GHz at ss.

## Cause

The first cell samples MODIN, which is the second cell's MODOUT. That signal changes after the
first cell's CKOUT rises and the second cell's modulus flip-flop has switched, so two clock-to-output
delays plus the first cell's setup must fit in one CK period. The cell alone never exercises this
path, because its MODIN is tied high.

## Fix

Not done in this cut. The path can be shortened by sizing the CKOUT inverter of the first cell and
the MODOUT inverter of the second cell up, or by letting the first cell's modulus flip-flop take
MODIN half a CK period later, as in the latch form of the 2/3 cell. The band search needs 2.2 GHz
at tt, which passes with little margin, so this must be fixed before the corner runs.
