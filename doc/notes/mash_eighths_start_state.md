# MASH 1-1 lines at the eighths

## Failure

The model bench's channel grid held the 0.01 steps and the neighbours of 0, 1/4, 1/3, 1/2, 2/3
and 3/4, so it had no channel at an eighth or a sixteenth. With every k/16 and its neighbours
added (304 channels), the time-domain loop of model/channels.py with the blocks of a model bench
run at tt_27C_1v80 on e9893a1 and the pump as its straight line gives a MASH share of 18.96 ps
at N0 = 9.375, 16.9 ps at 9.34375 and 16.5 ps at 10.375, against 15.3 ps at 9.3333, the old
grid's worst. The other sources give about 19.1 ps at these channels, so 9.375 comes to about
26.9 ps against the specification's 25.

## Cause

At a fraction of k/16, MASH 1-1 runs a short pattern, and the lines that pattern holds depend on
the state the two accumulators start from. From zero, 3/8 repeats every 16 cycles, and its
accumulated error holds a line of 0.062 oscillator periods at 6.25 MHz, with more at its
multiples. The loop crosses over near 1.3 MHz and falls only 20 dB a decade up to the filter's
third pole at 8.6 MHz, so the line at 6.25 MHz reaches the oscillator. 5/8 also repeats every
16 cycles from zero, but with its power spread differently over the lines it gives about half
the jitter of 3/8.

## Fix

sq_mash11 now starts acc1 at 9/16 and acc2 at 1/4 of the modulus. From there, 3/8 repeats every
8 cycles and its lowest line is at 12.5 MHz.
- acc2 takes its start as its reset value.
- acc1's start enters as one extra input on its top segment's first cycle. So the pipeline fills
  as it does from zero, and p stays 0 for seven edges.
- An integer channel keeps acc1 at 0 and stays idle.

The start was chosen by sweeping the 256 starts of acc1 and acc2 in sixteenths. Each start was
judged at its worst of 702 channels (every k/64 with its neighbours, and the grid), with a linear
loop of the same blocks. The sweep ran as a scratch script outside the repository. This start
gave 14.7 ps there, and 14.7 ps again over 1875 channels down to k/128, k/96 and k/80. The
nearest others gave 15.2 ps. The model bench on 7df7c03 (`signoff sim`, tt_27C_1v80, the pump's
measured curve, 304 channels) puts the worst channel at N0 = 9.25: 23.95 ps, of which 14.3 ps is
the MASH. With the pump's straight line and the blocks of e9893a1's run, the same loop gives
6.8 ps of MASH at N0 = 9.375, where the zero start gave 19.0 ps.

The start does not remove the lines. N0 = 9.25 now carries a line at 6.25 MHz of -25.3 dBc
(-26.3 dBc at 12.5 MHz from zero). frac_spur stays pending (note "MASH 1-1 lines at simple
fractions").
