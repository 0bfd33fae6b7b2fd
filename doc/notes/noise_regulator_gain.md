# Regulator share fitted across a settling swing

The first jitter bench took the ring's gain from VREG by loading VREG with 200 uA at 150 ns of
its pre-run and fitting frequency against VREG over the whole run. sq_ldo had not settled by
then, and VREG fell about 0.4 V over the 250 ns without levelling off, so the fit (990 MHz/V at
band 15) was a slope across a large swing and not at the lock point. Its VREG noise came from
.noise with the ring's nodes held at each bias point of the cycle, where the regulator sat at a
standing current that the running ring never draws. The regulator share of 21.2 ps rms at
tt_27C_1v80 rested on both.

## Fix

benches/noise.py now measures the regulator at the ring's own operating point:

- sq_bias and sq_ldo are solved with a guessed 0.8 mA load to find VREG.
- The ring and its clock buffer run on a source that holds VREG 10 mV below that point for
  60 ns and then 10 mV above it. The frequency and current over whole cycles on each side give
  dF/dVREG, the ring's mean current and its slope. The step is too short for the RC on IB's
  mirror gate in sq_vco to follow, so the gain is the one that acts above that filter's corner,
  where the loop no longer removes regulator noise.
- sq_bias and sq_ldo are solved again, loaded by that current and slope as a noiseless
  resistor and a current source, and .noise of VREG is taken there. The two VREG values must
  agree within 5 mV.
- That operating point presets every node of sq_bias and sq_ldo (.ic) in the pre-run and the
  kick runs, so the ring starts on a settled regulator.

The ring's bias-line noise is still taken with the ring held at its bias points, because it is
referred to VCTRL and does not depend on the regulator's current.

## Results

Schematic, tt_27C_1v80, benches/noise.py at band 18 and VCTRL 0.829 V (the lock point of
N0 = 9.21 in the model's tt blocks), with the sq_ldo that had no VREF filter yet:

| figure | value |
|---|---|
| dF/dVREG at the lock point | 734 MHz/V |
| ring current, slope | 0.844 mA, 0.92 mS |
| VREG | 1.275 V |
| VREG movement over the kicks | 0.22 mV |
| VREG noise at 10 kHz, 100 kHz, 1 MHz, 3 MHz | 863, 388, 141, 84 nV/rtHz |
| VREF noise at the same offsets | 857, 380, 84, 27 nV/rtHz |
| regulator share at N0 = 9.21 (model/noise.py) | 19.3 ps rms |
| total at N0 = 9.21 | 25.8 ps rms |

The ring ran at 917 MHz on the held VREG and at 918 MHz in the kick runs, so the two runs see
the same operating point. Steps of 5 and 20 mV each way give 735 and 733 MHz/V, so the
10 mV step is inside the linear range. At band 13 (N0 = 10.0) the gain is 802 MHz/V.

By the device breakdown of the same .noise run, the reference core of sq_bias (MN1, MN2, MP1,
MP2) gives most of VREG's noise up to 3 MHz. It reaches VREG through VREF, which sq_bias
filters only at about 0.4 MHz (R3 and MN7), and sq_ldo follows VREF with unity gain up to its
2.5 MHz unity-gain frequency. The fix for that is in "sq_ldo VREF filter".

## Jitter with the VREF filter

With the filter of "sq_ldo VREF filter" in the netlists, benches/noise.py was run at the lock
point of each channel and model/noise.py integrated the shares over 10 kHz to 50 MHz with the
model's tt blocks (100 uA pump, 5.5 kOhm, 86.8 pF, 6.5 pF, crossover 1.5 MHz). Every figure is
an estimate, in ps rms at a phase, from the schematic at tt_27C_1v80:

| share | N0 = 9.21, band 18, VCTRL 0.829 V | N0 = 10.0, band 13, VCTRL 0.871 V |
|---|---|---|
| ring bias, VCTRL-referred noise times K_vco | 10.9 | 10.9 |
| regulator, VREG noise times dF/dVREG | 10.7 | 10.8 |
| MASH 1-1 | 11.4 | 0 |
| ring devices, from the impulse sensitivity | 2.4 | 2.4 |
| pump, filter, reference and dividers together | 0.7 | 0.6 |
| total | 19.2 | 15.5 |

dF/dVREG is 734 MHz/V at band 18 and 802 MHz/V at band 13. VREG's noise at 1 MHz is
74 nV/rtHz in both runs. The ring bias share fell from 12.5 to 10.9 ps with the filter, because
the regulator's noise also reaches the bias lines measured against VREG. The two shares are
partly correlated and are added as powers. The phase noise by source at N0 = 9.21 is
doc/phase_noise_tt.png.

Wall-clock minutes of the whole bench, one ngspice process at a time: 4.0 at band 18 and
4.0 at band 13 without the filter, 4.2 at band 18 and 5.3 at band 13 with it (the last on a
loaded machine).
