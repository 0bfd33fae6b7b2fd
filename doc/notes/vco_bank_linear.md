# sq_vco band bank cannot be six linear capacitor bits

A bank of binary-weighted capacitors adds a fixed delay per unit, so the period is linear in the
code and the largest relative step is the first one, at the fastest band. With 64 codes the span
is at most 1 + 63 times that step, so a 3% step limit caps the span at 2.89. The bank needs at
least 2.8, which leaves no room for weighting error or for the part of the delay that does not
scale with load.

We kept five capacitor bits (B4 to B0) and made B5 a coarse step of the ring current. B5 widens
the NMOS diode that sets the starver bias, so the whole ring current, fixed and controlled parts
alike, drops by the same ratio and the tuning range in percent is kept. The diode ratio is set
so that the slowest band with B5 low sits one step above the fastest band with B5 high.
