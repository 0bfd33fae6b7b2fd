# Bands that do not hold 5.3% above their VMID frequency

The model bench judges every band in use at VMID and where it runs 5.3% either side of its VMID
frequency. In its first runs (`signoff sim signoff/sinquad.toml model`, sq_vco as netlisted at
21:28 UTC, blocks measured on the schematic) no band in use reached the upper point inside
VCTRL 0.45 to 1.25 V, at tt_27C_1v80 or at ss_125C_1v71.

| corner | band | VMID | 0.45 V | 1.25 V |
|---|---|---|---|---|
| tt_27C_1v80 | 3 | 1.043 GHz | -6.4% | +3.7% |
| tt_27C_1v80 | 7 | 0.981 GHz | -6.6% | +3.9% |
| tt_27C_1v80 | 11 | 0.926 GHz | -6.8% | +3.9% |
| ss_125C_1v71 | 1 | 0.909 GHz | -3.4% | +3.7% |

At tt the curves rose 3.2% from VMID to 1.05 V and only 0.6% more up to 1.25 V, because the
VCTRL-to-current stage of sq_vco ran out of headroom under VREG. At ss_125C_1v71 the fastest
band also stayed below 0.943 GHz, so the search raised cal_fail for every target from 1.01 to
1.04 GHz and the spread at N0 = 10.4 had no lock point.

With sq_vco as netlisted at 21:59 UTC the tt bands in use reach +5.8 to +6.1% at 1.25 V, but
the gain at the upper point is 112 to 120 MHz/V against 166 to 181 MHz/V at VMID (0.66 to 0.70
of it), so the crossover falls from 1.40 to 0.93 MHz there. The fix still to make is in sq_vco:
the gain at 5.3% above VMID at least 0.7 of the gain at VMID in every band in use, and a
fastest band above 1.04 GHz at ss_125C_1v71, which has not been run with the later sq_vco.
