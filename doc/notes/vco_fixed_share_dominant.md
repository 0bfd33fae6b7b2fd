# sq_vco ring barely starved at the slow corner

With the fixed share at 16 times IB_VCO and the converter at 6 times its own current, the fixed
part carried most of the ring's bias, and the starver diodes (8 um at L = 0.3 um) sat in strong
inversion with VBN near 0.77 V. The starvers then acted more as resistors than as current
sources, and the ring's frequency moved with only about the 0.3 to 0.4 power of its current.
At ss_125C_1v71 and 125 C band 0 tuned 3.3% below and 3.7% above VMID and reached 0.958 GHz at
VCTRL 1.25 V, so osc_high failed there (osc bench, schematic, CI run of revision 324d1b6).

Hand decks of sq_bias, sq_vco and sq_ckbuf with VREG held at the level the osc bench reports
(schematic) matched the bench within 0.1% on band 0 at ss_125C_1v71 (0.9578 GHz at 125 C and
1.0141 GHz at -40 C, VCTRL 1.25 V). In those decks at 125 C, band 0, VCTRL 0.45, 0.85 and
1.25 V:

| change | at 0.85 V | tuning below / above 0.85 V | current from VREG |
|---|---|---|---|
| none | 0.926 GHz | 3.6 / 3.4% | 0.75 mA |
| fixed share doubled | 1.058 GHz | 1.2 / 1.2% | 1.06 mA |
| starvers doubled | 1.192 GHz | 1.9 / 1.7% | 0.87 mA |
| fixed share 8 times IB_VCO, converter 1 to 12 | 0.845 GHz | 14.2 / 10.0% | 0.63 mA |

The current includes sq_ckbuf's pin on VREG. With starvers four times wider and a fixed share
of 48 times IB_VCO the ring ran at 1.44 GHz, and that ceiling hardly moved with the inverter
widths (1.33 to 1.42 GHz for 18 to 32 um of PMOS), because the ring loads itself. A band at
1.04 GHz therefore runs at about 73% of what the ring can do at 125 C. Cold, the same ring is
much more current limited, so it tunes two to three times as far and runs 3 to 5% faster at
VMID.

## What was changed

- The fixed share is 12 times IB_VCO (MPF, 24 um in six fingers).
- The converter mirror is 1 to 12 (MPCC, 192 um), so the controlled share is about as large as
  the fixed one at VCTRL 1.25 V.
- The starvers are 1.2 times wider (MNS 43.2 um, MPS 86.4 um), 1 to 5.4 to their diodes.
- B5 switches a capacitor instead of the diode width (see "sq_vco B5 step moved with corner
  once the bias was rebalanced").
- In sq_bias, IB_VCO takes 8/8 of the PTAT sink and 3/8 of the CTAT sink (was 5.9/8 and 4.9/8),
  so the fixed share rises more with temperature and the hot end keeps pace.

The current into sq_vco from VREG at VCTRL 0.85 V and 1.25 V is 0.83 and 1.00 mA at
tt_27C_1v80 and 27 C, and at most 1.25 mA (1.6 mW) at ff_n40C_1v89 and -40 C with VCTRL
1.25 V (hand decks, sq_ckbuf on its own source). Most of it is the two bias branches at VBN and
VBP, so it hardly changes with the band.

## Results

osc bench, schematic, one `signoff sim signoff/sinquad.toml osc --corner CORNER` each, with
both temperature ends. Tuning is the range over the bands in use; K/f is the gain at VMID of
the three gain bands over their VMID frequency.

| run | f_low | f_high | overlap | hold | VREG | step_max | below VMID | above VMID | K/f | minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_125C_1v71, -40 C | 0.757 GHz | 1.149 GHz | 24.8% | 0.64% | 1.257 V | 3.36% | 13.7 to 15.3% | 11.2 to 12.0% | 40 to 43 %/V | 8.4 |
| ss_125C_1v71, 125 C | 0.856 GHz | 1.043 GHz | 9.7% | 9.48% | 1.244 V | 2.09% | 5.6 to 6.3% | 5.3 to 5.7% | 14 to 16 %/V | 8.2 |
| tt_27C_1v80, -40 C | 0.744 GHz | 1.170 GHz | 30.6% | 0.47% | 1.283 V | 2.22% | 16.2 to 17.9% | 11.6 to 12.5% | 39 to 43 %/V | 11.8 |
| tt_27C_1v80, 125 C | 0.843 GHz | 1.102 GHz | 10.7% | 10.33% | 1.280 V | 1.62% | 6.6 to 7.2% | 4.9 to 5.2% | 14 to 15 %/V | 12.7 |
| ff_n40C_1v89, -40 C | 0.732 GHz | 1.169 GHz | 33.3% | -0.88% | 1.311 V | 2.66% | 18.3 to 19.5% | 11.0 to 11.6% | 37 to 40 %/V | 15.1 |
| ff_n40C_1v89, 125 C | 0.839 GHz | 1.095 GHz | 10.3% | 12.47% | 1.323 V | 2.19% | 7.1 to 7.6% | 4.1 to 4.3% | 13 to 14 %/V | 15.9 |

Every osc row is met at ss_125C_1v71 and tt_27C_1v80. At ff_n40C_1v89, temperature_hold
misses by 0.88%: band 31, chosen at -40 C for 1.04 GHz (1.044 GHz at VMID), runs 4.9% slower
at VMID at 125 C and then reaches only 1.035 GHz at VCTRL 1.25 V. What is still short:

- The tuning above VMID when hot is 4.1 to 5.7%, and at 5.3% above the VMID frequency the gain
  is 0.63 to 0.68 of the gain at VMID at ss_125C_1v71 (at tt_27C_1v80 and ff_n40C_1v89 that
  point is not reached). The converter runs out of headroom near 1.25 V when hot (MNC's source
  at 0.67 V under a 0.72 V drain at ss_125C_1v71).
- A band's VMID frequency still falls about 3 to 5% from -40 to 125 C at every corner.
- The gain at VMID is about 40 %/V cold and 13 to 16 %/V hot, near 3 to 1, against the +-15% of
  one filter, so the 2-bit pump code per band is still needed.
- f_high at ss_125C_1v71 and 125 C is 1.043 GHz, 0.3% above its limit. A faster ring at that
  corner runs past sq_ckbuf when cold (see "Faster sq_vco lost CK in sq_ckbuf at
  ss_125C_1v71"). More margin needs a ring whose tuning and VMID frequency change less with
  temperature.
- The largest fine step is 3.36% at ss_125C_1v71 and -40 C, between bands 0 and 1, where the
  ring is most starved.
