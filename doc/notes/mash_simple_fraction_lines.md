# MASH 1-1 lines at simple fractions

## Failure

The model bench ran the time-domain loop at 188 channels of 9.2 to 10.4 with the pump's
charge curve measured under the modulator's pattern (model/channels.py). At tt_27C_1v80 the
largest fractional spur is -25.3 dBc at N0 = 9.25, a line at 12.5 MHz. The channels at 9.75 and
10.25 show the same kind of line, and 9.5 one at 25 MHz. The own row frac_spur asks for -40 dBc.

## Cause

The pump is not the cause. With the straight line fitted to the same charge curve the loop
gives -25.3 dBc at the same channel. Its nonlinearity is 0.3% of full charge at tt.

MASH 1-1 without dither runs a short pattern when the fraction is a simple one. At 0.25 the
second accumulator repeats every 8 cycles, so FB's phase error is a pure set of lines at
12.5, 25 and 37.5 MHz, 270 ps each. The loop filter's third pole, R1 with C1 in series and C2
across, sits at 8.6 MHz with the filter measured at tt. Above it the pump's charge steps VCTRL
by about Q/C2 each cycle, and the closed loop passes the line at 12.5 MHz to the oscillator
only 22.6 dB down (band 28, K_vco 303 MHz/V). That is 20 ps of time error, or -24.7 dBc, close
to what the sampled loop gives.

The noise model cannot see this, because it takes the MASH error as a spectrum and sums it into
jitter. The lines count in the jitter there too, and the worst channel's jitter (24.3 ps at
N0 = 9.3333) is met.

## Fix

Not made. The candidates were:
- dither of the fraction's least significant bit in sq_mash11. At 24 bits it moves the state so
  slowly that over a record of 65536 cycles the pattern stays. A dither large enough to break
  the pattern within its period either takes the ratios outside 8 to 12 (in the second
  accumulator) or adds noise that the modulator does not shape (in the first);
- a fourth-order filter, an R3 C3 section near 5 MHz, against the loop's phase margin and the
  specification's second-order filter;
- a start state of the accumulators, which changes which lines a simple fraction holds but does
  not remove them.

sq_mash11 now starts from acc1 = 9/16 and acc2 = 1/4 for the jitter at the eighths (note "MASH
1-1 lines at the eighths"). At N0 = 9.25 the line is then at 6.25 MHz, -25.3 dBc (model bench
on 7df7c03), and the row stays pending.
