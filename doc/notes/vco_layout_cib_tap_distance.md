# CIB too far from a well tap

CIB, the 20 um by 20 um PMOS that filters the ring's bias, has a well of its own. The first
sq_vco drawing tapped that well on its left side only, and the far side of the diffusion was
about 21 um from the tap, beyond the 15 um of the latch-up rule (LU.3 in Magic's rules).

The well now has a tap strip on both sides. The right strip needs no metal, since it is in
the same well as the left one.
