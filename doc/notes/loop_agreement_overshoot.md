# Transistor loop overshoots twice as much as the model

In the first CI run of the loop at its own lock point (tt_27C_1v80, schematic, band 12, 25 ps
step, 3.5 mV from its settled VCTRL) the 16-cycle mean phase error overshot by 45.8% of its peak
deviation and settled within 5% in 1.46 us. The model, fitted to the same run's pump, filter and
curve and started from the same phase error and VCTRL offset, overshot by 21.4%. At tt the
model's phase margin is 57.8 deg, while a second-order loop with 46% overshoot has about 35 deg.
At ff_n40C_1v89 the comparison did not run, because an early FB interval of the transistor
record was not a whole number of oscillator periods.

We checked the oscillator's own response to VCTRL. With VCTRL stepped by 20 mV behind 1 Ohm
(band 17, tt, 27 C, benches/oscillator.py's deck with signoff's ngspice settings, 16.7 ps step)
the 4-cycle frequency reached 104% of its final change 10 ns after the step, 128% at 20 to
30 ns, and came back to 100% by about 260 ns. The static curve that the model uses has no such
term. A gain about a quarter higher above 2 MHz raises the loop gain at a 1.4 MHz crossover by
perhaps a tenth and adds a few degrees of lead, so it does not explain an overshoot twice the
model's, and the model does not include it yet.

The transistor record does not start as a pure phase step. The 16-cycle mean phase error is
1.9 ns at its first point and 2.5 ns at 0.25 us, against a 0.92 ns step, while the model starts
near 0.6 ns. We reran the CI run's tt deck to 300 ns with VREG, VCTRL and a ring node recorded,
with signoff's ngspice settings (see "Decks run outside signoff"). The ring started at 937 MHz,
but VREG fell from 1.2754 V to 1.2437 V by 100 ns and came back by 300 ns, so the ring slowed to
921 MHz and the pump drove VCTRL up to 1.03 V to hold it.

The cause was the regulator's starting point. The loop deck held VREG at its preset with an
.ic, so sq_ldo's inner nodes were solved for the stopped ring's current and not for the
running ring's. The osc bench avoids this with a current source on VREG that draws the
difference during the operating point only, with the ring's first nodes held apart. The loop
deck now does the same, with the difference that the osc bench's deck reports at the loop's
own lock point. In the same 200 ns rerun VREG then stayed within 1 mV of 1.2748 V and the ring
ran at 937 MHz from 20 ns on.

In CI of the revision with that start (324d1b6) the overshoot on transistors against the model
was 28.8 against 21.4% at tt, 28.9 against 17.1% at ss_125C_1v71 and 33.8 against 27.9% at
ff_n40C_1v89, so agree_overshoot is met only at ff, while agree_settling is met at every corner
(17.7, 3.2 and 4.1%). The transistor loop still overshoots more than the model at every
corner. We first took this for the ring's extra gain above 2 MHz, but a fast gain is phase lead
and lowers the model's overshoot further. The cause is VREG sagging under the ring's extra
current and recovering over hundreds of ns (see "Loop agreement: the regulator's sag, not a
fast ring gain").
