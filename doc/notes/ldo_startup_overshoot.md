# sq_ldo start-up overshoot

With the compensation network from ea to VDD and 40 kOhm in each source of the pair, VREG took
5.25 us to come within 1% at ss_125C_1v71 and peaked at 1.62 V (scratch copy of
bias_ldo_start.spice at that corner). The limit is 5 us.

The network's capacitor starts uncharged, so ea starts at VDD with MP8 off, and the pass gets
the whole current of MN2 (2.2 mA) as soon as the bias is up. VREG overshoots while ea comes down
by about 0.6 V. The source resistors kept the pair far from fully steered, so only about 3 uA
of the 20 uA tail pulled ea down, at 0.24 V/us.

We made three changes:

- The capacitor goes from ea to the pass gate. The gate falls with the first current through
  the diode and pulls ea down with it, so less slewing is left for the pair.
- The source resistors are 10.9 kOhm, so 0.1 V of error moves about 7 uA instead of 2 uA.
- RZ rose to 43.6 kOhm and the capacitor fell to 6.9 pF, which keeps the zero near 0.5 MHz.

VREG now comes within 1% in 2.35 to 3.23 us and peaks at 1.42 to 1.51 V (bias_ldo_start.spice
and its _ss and _ff copies). The peak is harmless to the ring and the clock buffer.
