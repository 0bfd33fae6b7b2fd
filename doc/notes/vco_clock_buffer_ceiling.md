# Faster sq_vco lost CK in sq_ckbuf at ss_125C_1v71

The first rebalanced ring had a fixed share of 14 times IB_VCO, a converter ratio of 12, the
starvers 1.25 times wider than before and B5 as a capacitor bit. In hand decks it reached
1.071 GHz with band 0 at VCTRL 1.25 V at ss_125C_1v71 and 125 C, but the osc bench at that
corner ended both temperature ends with unsteady CK periods (schematic, `signoff sim
signoff/sinquad.toml osc --corner ss_125C_1v71`, 10 minutes):

- at -40 C, band 2 at VCTRL 1.05 V, CK periods from 0.766 to 1.051 ns
- at 125 C, band 0 at VCTRL 1.25 V in the run at the other temperature end (-40 C), CK periods
  from 0.679 to 0.901 ns

The ring itself was steady. In a hand deck at ss_125C_1v71 and -40 C with band 0 near
1.22 GHz, OSC ran at 800 to 830 ps a period while CK dropped one edge in four or five. The
level shifter in sq_ckbuf does not follow the ring above about 1.16 GHz at the slow corner and
-40 C. Through benches/oscillator.py, with the bench's own loads, a ring at 1.1616 GHz gave
steady CK and the next VCTRL step (1.25 V) did not. That ring ran 7.6% faster at -40 C than at
125 C at VCTRL 0.85 V and tuned 12.4% below it when cold against 5.0% when hot, so the bands
that cover the range when hot ran past that limit when cold.

We cut the fixed share to 12 times IB_VCO and the starvers to 1.2 times (see "sq_vco ring
barely starved at the slow corner"). The osc bench then ran clean at ss_125C_1v71, with the
fastest reading at -40 C at 1.1485 GHz. The margin to the buffer is about 1.5%, so any change
that speeds up the ring at ss_125C_1v71 and -40 C, including a higher VREG, must be checked
against it.
