# Oscillator readings taken before the off band plates settled

The bottom plate of a band capacitor whose bit is low is held toward VBN by a weak PMOS, and
its running level is about 0.4 V (see "sq_vco off band capacitors floated below ground"). In
the operating point the plate sits at VBN, and after a band step that turns its bit off it
starts at ground. Either way the hold device needs tens of nanoseconds to bring it to its
running level, and the ring's frequency moves with it.

The first oscillator measurement read 8 cycles from 6 ns after the operating point, so every
point carried part of that transient. In a 230 ns run of band 16 at VCTRL 0.85 V (tt_27C_1v80,
27 C, schematic, benches/oscillator.py with one long window) the 8 cycles from 7 ns gave
951.83 MHz, the same as the first measurement, while the ring settled to 948.3 to 948.8 MHz
from 20 ns on. Band 4, with more plates off, still read 0.48% high 10 ns after the operating
point. A frequency that is high by a different amount in each band moves the overlap and hold
figures by up to half a percentage point.

When the band code steps inside one transient, only the plates that a step turns off are slow.
Steps that only turn plates on settle within 2 ns. We measured codes 4 to 17 stepped in
order at VCTRL 0.85 V (same corner and run type), against the last 8 cycles of a 40 ns
window:

| step | plates turned off | error 2 ns after | 6 ns after | 10 ns after | 15 ns after |
|---|---|---|---|---|---|
| 16 to 17 | none | +0.003% | +0.004% | +0.002% | +0.002% |
| 5 to 6 | B0 | -0.125% | -0.036% | +0.012% | +0.010% |
| 11 to 12 | B1, B0 | -0.224% | -0.138% | -0.084% | -0.035% |
| 7 to 8 | B2, B1, B0 | -0.502% | -0.266% | -0.166% | -0.076% |
| 15 to 16 | B3 to B0 | -0.400% | -0.326% | -0.246% | -0.151% |

The measurement now waits 12 ns after the operating point, and after a step 2 ns plus 0.25 ns
for every fF of plate the step turns off (sq_vco's MIM per bit is 44, 22, 10.5, 5.9 and 2.3 fF
for B4 to B0). That puts most readings within 0.1% of the settled frequency and the carries
into B2 and B3 within about 0.25%. The run reports the frequency over 4 cycles, because the
quadrature divider loads the clock buffer with a pattern that repeats every 4 cycles and moves
single periods by about 0.12%.

The error is left in the bench because a longer wait costs minutes a run. A hold device that
settles the plate in a few nanoseconds would remove it, and is a change to sq_vco.
