# sq_qdiv phase spacing and duty cycle off by tens of picoseconds

## Symptom

In the first cut of sq_qdiv at a 1 GHz clock with the serializer load, the four spacings were
998, 1031, 1002 and 969 ps, and every phase had a 52.2% duty cycle (schematic, tt_27C_1v80,
benches/dev/qdiv_tt.spice). The specification allows 10 ps of spacing error at 3 sigma,
mismatch included, so the systematic part must be near zero.

## Cause

Every complement output (IB, QB) came about 30 ps later than the true outputs. In each
flip-flop the node m3 that feeds the complement slave was made by a NAND whose input was m2,
the node that feeds the true slave. When the slave gates open, charge sharing with the large
output inverter gates kicks m2, and that kick passed through the NAND into m3 and slowed the
complement edge. The true path had no such coupling. The duty error came from the slave pull-up
path (NAND PMOS and transmission-gate PMOS), which was much weaker than the pull-down path, so
the outputs fell later than they rose.

## Fix

- A second NAND from the master node makes a private copy of m2 (m2c) for the m3 gate, so the
  two slave drivers see the same load and neither sees the other's kickback.
- The NAND PMOS went from 1.5 to 6 um, the slave PMOS from 4 to 8 um and the output inverters to
  16/9 um.

After the change the spacings are 999.3, 1000.6, 1000.8 and 999.4 ps and the duty cycle is
50.43 to 50.45% at the same corner.
