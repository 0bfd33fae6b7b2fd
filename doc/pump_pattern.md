# Pump under the modulator's pattern

sq_cp steers its idle current into a dump node held by a follower. If that node moved with
each pulse, the charge of one comparison would depend on the pulses before it, and the MASH
noise would fold into the loop's band. The pattern bench looks for this on transistors
(benches/pump_pattern.py):

- sq_pfd and sq_cp with sq_bias and sq_ldo as in the pump bench, VCTRL held at VMID through
  10 Ohm, the pump at the band's code;
- REF a 100 MHz clock and FB a PWL clock, both with 100 ps edges through the same pad
  receivers;
- FB late by the error that the sampled loop gives at each comparison, locked at N0 with the
  bit-exact MASH 1-1 and the loop's own phase wander, with the blocks measured at the corner;
- each cycle's charge integrated by the simulator itself (a current-controlled source into
  1 pF), from 3 ns before its REF edge to 7 ns after it, the first 20 cycles dropped.

Over 40 cycles at N0 = 9.37 and tt, each cycle's charge at reltol 1e-4 with steps of up to 1 ns
was within 0.16 fC of a run at 5 ps steps, where 100 ps steps at the default tolerance were up
to 2.5 fC from 10 ps steps.

## Results

Schematic blocks, `make -j4 pattern` on e0285ee at tt_27C_1v80, 2000 cycles a channel, beside
CI of 4d71b79. Nonlinearity is the largest departure from the fitted line in percent of the
line's span over the errors seen. The residual is that departure over the slope, as a time,
summed up to the loop's 1.5 MHz.

| N0 | band | slope | offset | FB errors seen | full charge | nonlinearity | residual up to 1.5 MHz | run |
|---|---|---|---|---|---|---|---|---|
| 10.001 | 20 | 59.38 uA | 0.90 fC | 2.01 ns | 119.2 fC | 0.355% | 1.05 ps rms | 13.3 min |
| 9.37 | 27 | 59.36 uA | 0.91 fC | 1.95 ns | 115.4 fC | 0.312% | 0.19 ps rms | 11.6 min |

The slope equals the pump bench's 59.3 uA at code 1, so the pulses of the pattern carry the
held current. The pump is linear within 0.36% under the pattern, against the 1% that was
feared, and needs no change.

## In the loop

The model bench in CI takes 300 cycles of the same run at N0 = 9.37 for the curve and runs the
time-domain loop with it at the 304 channels of doc/model.md ("Channels under the modulator's
pattern"). At tt_27C_1v80 the model bench on 7df7c03 (`signoff sim`, 0.33% nonlinearity) gives:

| figure | pump's measured curve | its straight line |
|---|---|---|
| worst channel's jitter, all sources (estimate) | 23.95 ps at N0 = 9.25 | |
| its MASH share | 14.31 ps | 14.29 ps (worst channel of the line) |
| largest fractional spur | -25.28 dBc at N0 = 9.25, 6.25 MHz | -25.30 dBc |

The curve moves neither figure, so the pump is not what sets them. The jitter row is taken at
the worst channel and is met with 1.05 ps to spare. The fractional spur misses its own row of
-40 dBc because of MASH 1-1's own short patterns at simple fractions (note "MASH 1-1 lines at
simple fractions"). The residual that the curve leaves out is largest at N0 = 10.001, 1.05 ps
rms up to 1.5 MHz, and at the worst channel's neighbour 9.37 it is 0.19 ps.
