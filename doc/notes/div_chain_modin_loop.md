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
MODIN half a CK period later, as in the latch form of the 2/3 cell. The 2.2 GHz target was a
fixed figure and not what the band search needs at each corner, which is checked below.

## Check at each corner's own speed

The divider must count right at 1.3 times the fastest band at VMID of its own corner, because the
band search runs it at /15 there. The spur bench's oscillator runs put band 0 at VMID at
1.165 GHz (tt_27C_1v80), 1.087 GHz (ss_125C_1v71) and 1.478 GHz (ff_n40C_1v89), so the divider
needs 1.51, 1.41 and 1.92 GHz. The first runs used estimates of 1.18, 0.85 and 1.6 GHz for the
fastest bands (1.55, 1.1 and 2.1 GHz of clock), and ss_125C_1v71 was run again at 1.42 GHz once
the oscillator was measured. The MODIN path above limits the chain between 1.9 and 2.2 GHz at
ss_125C_1v71, well above what is needed there, so the cell was left as it is.

benches/dev/div_corners.py drives CK through a kit inverter pair and moves P through kit
buffers from a ring of flip-flops on FB, at 0.15 ns and at 2 ns after each FB edge. Each run
holds every ratio from 8 to 15 for three periods and then changes P every FB period with the
MASH 1-1 words at N0 = 9.37 and 13.37, 101 periods in all. Schematic figures:

| corner | CK | P 0.15 ns after FB | P 2 ns after FB |
|---|---|---|---|
| tt_27C_1v80 | 1.55 GHz | 0 of 101 wrong | 0 of 101 wrong |
| ss_125C_1v71 | 1.1 GHz | 0 of 101 wrong | 0 of 101 wrong |
| ss_125C_1v71 | 1.42 GHz | 0 of 101 wrong | 0 of 101 wrong |
| ss_125C_1v71 | 1.9 GHz | 0 of 101 wrong | 0 of 101 wrong |
| ff_n40C_1v89 | 2.1 GHz | 0 of 101 wrong | 0 of 101 wrong |
| ff_n40C_1v89 | 2.6 GHz | 0 of 101 wrong | 0 of 101 wrong |

The oscillator is still changing. When its fastest band moves, the script takes the new clock
with --frequency.
