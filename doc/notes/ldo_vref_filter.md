# sq_ldo VREF filter

## Design

sq_ldo now filters VREF before the input pair. RV (res_xhigh_po, 100 um, about 0.74 MOhm) and
MCV (1.4 pF of NMOS gate, inverted at VREF) put a pole near 0.15 MHz, ten times below the
loop's 1.5 MHz crossover. MN4's gate sits on the filtered node vreff, and VREG follows vreff.
RV carries no DC current, so the regulator keeps its level.

During start-up the pole would hold VREG back for several microseconds, so MPS (lvt PMOS,
2/0.35 um) shorts RV while its gate fs is low. MPT charges fs from VDD into CT (1 pF MIM) with
a copy of about 0.3 uA of the 10 uA that MP1 takes from IB. The timer therefore starts only
when sq_bias delivers IB, and MPS turns off about 2.5 us later, once fs passes VREF less one
lvt threshold. MNT discharges fs while EN is low.

## Failure

With the regulator share measured at the ring's operating point ("Regulator share fitted
across a settling swing"), the jitter estimate at tt_27C_1v80 and N0 = 9.21 was 25.8 ps rms
against the specification's 25 ps, with 19.3 ps from the regulator. VREG carried 141 nV/rtHz
at 1 MHz, of which 84 nV/rtHz was VREF from sq_bias, and the loop removes none of it near its
crossover.

The first filter, 0.26 MOhm and 3.9 pF without a bypass, took VREG 8.7 us to come within 1%
at tt and 9.4 us at ss_125C_1v71 against the 5 us limit. The filter's capacitor is charged
through R3 of sq_bias as well, which slowed VREF itself. A bypass built from a standard
pfet_01v8 hardly conducted, because with its body on VDD and its source near 1 V its
threshold rose above the gate drive it had. The lvt device conducts once VREF passes about
0.8 V.

We kept the capacitor small and the resistor large, since the capacitor also loads VREF during
start-up. With 0.5 MOhm and 2 pF VREG took up to 5.0 us, and the cell now uses 0.74 MOhm
and 1.5 pF.

## Results

Schematic with junction areas and cw_* wire loads, from the decks under benches/dev (tt deck
without suffix, then _ss and _ff), with sq_bias as it stands:

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | deck |
|---|---|---|---|---|
| VREF, VREG at 1.6 kOhm | 1.2755, 1.2751 V | 1.2419, 1.2421 V | 1.3035, 1.3029 V | ldo_dc |
| VDD - VREG at 1.71 V | 0.446 V | 0.468 V | 0.426 V | ldo_dc |
| DC loop gain at 0.5, 0.8, 1.5 mA | 59.2, 54.9, 47.1 dB | 56.6, 52.8, 44.8 dB | 60.7, 56.4, 49.0 dB | ldo_dc |
| VREG - VREF over -40 to 125 C | 1.30 mV | 1.18 mV | 2.29 mV | ldo_dc |
| unity gain, 0.5, 0.8, 1.5 mA | 2.5, 2.8, 2.5 MHz | 2.1, 2.4, 2.3 MHz | 3.0, 3.3, 3.0 MHz | ldo_ac |
| phase margin, 0.5, 0.8, 1.5 mA | 55, 56, 63 deg | 58, 59, 66 deg | 53, 54, 58 deg | ldo_ac |
| rejection at 10 MHz, 0.5, 0.8, 1.5 mA | 37.1, 36.2, 39.1 dB | 38.7, 37.8, 41.5 dB | 35.3, 34.3, 36.2 dB | ldo_ac |
| rejection at 1 kHz, 0.8 mA | 19.0 dB | 15.3 dB | 20.3 dB | ldo_ac |
| rejection at 10 MHz with sq_vco and sq_ckbuf | 36.9 dB | 39.1 dB | 34.4 dB | ldo_ring |
| ring frequency in that run | 0.975 GHz | 0.838 GHz | 1.115 GHz | ldo_ring |
| step 0.5 to 1.5 mA, dip and settling to 2 mV | 118 mV, 0.81 us | 130 mV, 1.21 us | 104 mV, 0.54 us | ldo_step |
| step 1.5 to 0.5 mA, peak and settling to 2 mV | 119 mV, 0.77 us | 133 mV, 1.09 us | 105 mV, 0.53 us | ldo_step |
| VREG within 1% after the supply ramp | 4.00 us | 4.32 us | 3.79 us | bias_ldo_start |
| VREG peak during start-up | 1.37 V | 1.29 V | 1.42 V | bias_ldo_start |

ldo_ac now takes the loop gain from VREG over vreff, so that the filter's own pole is not read
as part of the loop. VREG stays within 2.3 mV of VREF over temperature. Note that
the start-up margin at ss_125C_1v71 is 0.7 us, and it shrinks if MCV grows.

The noise of VREG from the same .noise bench as the jitter (benches/noise.py, tt_27C_1v80,
band 18, 0.844 mA) fell from 141 to 74 nV/rtHz at 1 MHz and from 388 to 285 nV/rtHz at
100 kHz. What is left at 1 MHz is spread over the reference core of sq_bias, which still
reaches the regulator through IB (MN1 of sq_bias alone gives 19% of the power), and sq_ldo's
own mirror MP6 and MP7 and gate sink MN2. With an ideal filter in the same run the regulator
share would be 10.1 ps rms instead of 10.7 ps.

Wall-clock minutes, one ngspice process: ldo_dc 0.02, ldo_ac 0.02, ldo_step 0.1 and
bias_ldo_start 0.06 at each corner, ldo_ring 2.6 at ss_125C_1v71, 3.8 at tt_27C_1v80 and
3.5 at ff_n40C_1v89 (on a machine shared with other runs).
