# sq_ldo pass at L = 0.5 um

A pass of 1000 um at L = 0.5 um rejected 31.0 dB at 10 MHz with the 0.8 mA stand-in and
26.5 dB at 1.5 mA at ss_125C_1v71, and 28 to 29 dB at 1.5 mA at the other corners (scratch
.ac runs like ldo_ac.spice).

The loop has no gain left at 10 MHz, so the ripple reaches VREG through the pass's output
conductance into the 37 Ohm of 430 pF. With 0.34 V across it the short pass had only 1.7 kOhm
of output resistance at 0.8 mA.

We lengthened the pass to L = 1 um and widened it to 1600 um (two instances of 80 fingers) to
keep its overdrive, with the gate diode at 32/1 um for the same 1:50. Its gate capacitance grows
to 5.4 pF, which puts the gate pole near 4 MHz at 0.5 mA and ss_125C_1v71, and the phase margin
still stays above 54 degrees at every corner (ldo_ac.spice and its copies). The rejection
at 1.5 mA rose to 31.3 dB at ss_125C_1v71 in the same run and to 35.8 dB in the final cell.
