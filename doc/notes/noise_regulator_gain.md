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
the same operating point. At band 13 (N0 = 10.0) the gain is 802 MHz/V.

By the device breakdown of the same .noise run, the reference core of sq_bias (MN1, MN2, MP1,
MP2) gives most of VREG's noise up to 3 MHz. It reaches VREG through VREF, which sq_bias
filters only at about 0.4 MHz (R3 and MN7), and sq_ldo follows VREF with unity gain up to its
2.5 MHz unity-gain frequency. The fix for that is in "sq_ldo VREF filter".

Wall-clock minutes of the whole bench, one ngspice process at a time: 4.0 at band 18 and
4.0 at band 13.
