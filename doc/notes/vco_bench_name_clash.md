# sq_vco tuning bench tied a quadrature phase to the bias input

The first tuning bench named the oscillator's bias input `ib` and the quadrature divider's
third phase `ib` as well. SPICE names are not case sensitive, so the 250 MHz IB phase drove
the 10 uA bias diode of the ring through the divider's output inverter. The extra current
made every band run fast: band 13 read 0.934 GHz at VMID, and the first tuning plot and band
table were taken that way.

In the loop, where the nets are named apart, band 13 ran at about 0.71 GHz and the loop
pulled VCTRL to its top rail. We renamed the phases in the bench to `phase_i` to `phase_qb`
and measured again with VREG at the regulator's 1.28 V. Band 0 then reached only 0.89 GHz at
VMID, below the range.

The fixed share of the ring current was raised from 8 to 16 times IB (MPF, 32 um in 8
fingers). Band 0 now runs at 1.16 GHz at VMID, band 20 at 0.86 GHz, and K_vco at VMID fell
from about 260 to about 150 MHz/V, since the controlled share is now a smaller part of the
whole (schematic, tt_27C_1v80, benches/dev/vco_tune.py).
