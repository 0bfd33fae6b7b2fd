# Ring impulse sensitivity taken while the regulator settles

The impulse sensitivity bench kicks each ring node 24 times, four cycles apart, and compares
the edges with a run without kicks. Its first version let the chain settle for 30 ns and placed
the kicks by the period measured just after. With the committed sq_ldo, VREG was still moving
about 1 mV/ns at 150 ns (1.46 V at 20 ns, 1.33 V at 127 ns), and the ring slowed from 1.03 to
0.96 GHz across the kicks. The kicks then bunched at a few phases of the cycle, and a single
period turned their edge shifts into phase with a 7% error from one end to the other
(schematic, tt_27C_1v80, benches/noise.py, band 16).

Presetting VREG to an extrapolated end value (1.23 V) made it worse. The regulator's gate node
kept its operating point, which is solved with the ring standing still and drawing more, and
VREG climbed back to 1.43 V within 130 ns.

The regulator's drift is deterministic, so the run without kicks carries exactly the same
drift and the difference takes it out. We now:

- place each kick from the pre-run's own edges, since the pre-run and the kicked runs start
  from the same operating point and agree until the pre-run loads VREG at 150 ns;
- scale each edge shift by the period of the cycle that holds its kick;
- take the ring's frequency and its bias points over the kicks, where the ISF was measured.

The kicks now sit within 0.05 of a cycle of their planned phases.

The pre-run and the kick runs now start with every node of sq_bias and sq_ldo preset from an
operating point solved at the ring's measured mean current ("Regulator share fitted across a
settling swing"). VREG then moves 0.22 mV over the kicks at band 18 and 0.35 mV at band 13
(schematic, tt_27C_1v80, benches/noise.py), so the ISF belongs to the settled VREG.
