# sq_vco followed VCTRL 10 to 16 ns late

The model missed the transistor loop's overshoot at every corner after sq_vco was rebalanced
(CI of 79b6687: 12.7, 15.8 and 27.4% in the model against 19.7, 20.4 and 26.9% on transistors,
when the model was fitted with the search's VMID trial in the curve; see "The search's VMID
trial bent the model's curve"). The model's oscillator followed VCTRL at once.

## What the ring does

The loop bench's ring deck (benches/regulator_step.py: sq_bias, sq_ldo, sq_vco, sq_ckbuf and the
osc bench's loads, VREG held through 0.1 Ohm, VCTRL stepped by 20 mV behind 1 Ohm at 82 ns, 25 ps
step) already held the answer. Read cycle by cycle from the CI records of 79b6687 (schematic),
the ring's frequency does not move for about 2 ns after the step and then rises with a time
constant of 7 to 10 ns; at ss_125C_1v71 a slower tail takes it from 95% at 38 ns to its final
value near 60 ns. Rerun by hand to 220 ns at ss (the CI run's deck and netlists, signoff's
start-up lines), the ring settled at 2.75 MHz for the 20 mV (135 MHz/V), where the 120 ns deck
had read 2.37 MHz (118 MHz/V) before it settled.

Fitted as a dead time and a first-order lag on the CK edges (the oscillator cycles counted
against an instant step), the mean delay is 15.6 ns at ss_125C_1v71 from the 220 ns run, and
12.9 ns at tt_27C_1v80 and 9.9 ns at ff_n40C_1v89 from the 120 ns records, which had not
settled.

## Cause

The V-to-I converter's control diode MPC (16/1 um) carries a twelfth of what the 192/1 um
mirror MPCC gives the ring, a few microamperes, and drives the gates of both, about 1.2 pF. Its
pole lies near gm / C = 0.12 mS / 1.2 pF, about 16 MHz, a 10 ns lag. The 1:12 mirror came with
the rebalance ("sq_vco ring barely starved at the slow corner"), where the converter was 1:6
and the ring followed VCTRL within about 10 ns with some overshoot ("Loop agreement: the
regulator's sag, not a fast ring gain").

A lag of 15.6 ns takes 11 deg of phase margin at a 2 MHz crossover. In the model fitted to the
CI run's blocks at ss_125C_1v71 it lowers the phase margin at the lock point from 53.6 to
44.7 deg (crossover 1.63 MHz), and a phase step of 0.9 ns from the lock point overshoots by 36.9%
against 33.3% without it. The transistor run overshot less (20.4%) because it started 10 mV
below its lock point, which adds a frequency step of the other sign.

## Fix

The model carries the lag (doc/model.md, "Equations"): the loop bench and the model bench
measure it at their corner from the ring deck, whose VCTRL step now runs to 180 ns so that it
settles. With the lag, and with the VMID trial kept out of the curve, re-comparing the CI
records of 79b6687 with `benches/transistor_loop.py --recompare` (model against the whole
transistor loop) gives:

| corner | lag | overshoot, transistors / model | difference | settling difference |
|---|---|---|---|---|
| tt_27C_1v80 | 12.9 ns | 19.7 / 17.3% | 12.0% | 1.0% |
| ss_125C_1v71 | 15.6 ns | 20.4 / 17.3% | 15.6% | 1.7% |
| ff_n40C_1v89 | 9.9 ns | 26.9 / 24.6% | 8.7% | 0.5% |

In the circuit MPC and MPCC keep their ratio and W/L at half the length (8/0.5 and 96/0.5 um),
a quarter of the gate area. In the ring deck at ss_125C_1v71 (band 3, VCTRL 0.8339 V, the CI
run's header, run by hand) the lag fell from 15.2 to 6.3 ns, the gain stayed at 137 MHz/V, and
the ring ran 0.5% faster at the same VCTRL. At 0.35 um (5.6/0.35 and 67.2/0.35) it fell only to
5.2 ns while the ring ran 1.4% faster, as the mirror's output conductance grew, so 0.5 um was
kept. What is left comes from the rest of the chain (the VBN and VBP diodes with their 0.8 pF,
and a dead time of about 2 ns); the model carries it as measured.
