# sq_ldo gate sink carried the supply ripple

The first two-stage cut rejected only 23.0 dB at 10 MHz (scratch .ac run like ldo_ac.spice,
tt_27C_1v80, 1.6 kOhm stand-in), and the pass gate missed VDD by 19% at 10 MHz, although the
pass's gate-drain capacitance is below 1 fF in the model.

The ripple came in through the sink under the gate diode. IB arrives from sq_bias's sink and
tracks VDD across MP1 to only -19 dB, so the mirrored 10 uA in nb carried the ripple, and MN2
(45 uA) copied it into the gate diode with a gain of about three.

We feed MN2's gate through 218 kOhm and 1.9 pF (RF, CF), a pole near 0.35 MHz. The tail of the
pair stays on nb because the pair rejects it as common mode. The gate then followed VDD to
-32 dB and the rejection rose to 33.2 dB in the same run, before the pass was lengthened.
