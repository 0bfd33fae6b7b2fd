# sq_ldo compensation into the mirror diode

We tried to compensate with 4 pF from VREG into the pair's mirror diode d1, so that the feedback
current reaches ea through the mirror and ea is not loaded by a large capacitor. The phase
margin was 96 to 99 degrees, but the rejection at 10 MHz fell to about 0 dB at every corner
(scratch .ac runs like ldo_ac.spice).

The diode d1 is referenced to VDD, so the capacitor from the quiet VREG carried the whole VDD
ripple into it. The mirror copied that current into ea, a node of high impedance, and the
second stage and the pass passed it on to VREG.

A compensation capacitor must connect nodes that share their reference. We put it from ea to
the pass gate, both referenced to VDD at 10 MHz.
