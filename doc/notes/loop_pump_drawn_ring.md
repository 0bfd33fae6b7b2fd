# Pump halved for the drawn ring's gain

## Symptom

With the redrawn sq_vco in place of its schematic, the spur bench gave crossovers of 2.27 to
3.18 MHz, against the window of 1.125 to 1.875 MHz, and the phase margin fell to 50.2 deg at
ss_125C_1v71 and 125 C. The ring was a screened extraction that stands in for the redrawn ring
within a few percent (A4's stages, doc/attempts.md, attempt 6). The runs were `signoff sim` of
the spur bench on a scratch copy of signoff/sinquad.toml that names that netlist for sq_vco,
one corner and temperature end a run, on a86f968.

## Cause

The drawn ring's gain at the judged points is 385 to 900 MHz/V, 1.5 to 2 times that of
the schematic ring that the pump and filter were fitted to. Near the crossover the loop gain
falls about 1.1 decades a decade, so the crossover moves as (Icp Kvco)^0.92.

## Fix

sq_cp's reference diode MP0 is now two units (12.4/0.5 um in four fingers, a copy of MPU1),
with its always-on switch MP0S a copy of MPU1S and its cascode MP0C twice as wide. The 8.4 uA of
IB_CP then sets 4.2 uA a unit, so every code carries half its old current. MP4 and MP5 share
MP0's gate and were doubled with it, so the cascode bias and the VX follower's tail keep about
6 and 30 uA. The filter, sq_bias and the pump table are unchanged, and code 1 stays in the
middle of the table.

Two other ways to halve the pump were tried on benches/dev/pump_currents.py first, and both
were dropped:

- MN47 in sq_bias at 4.1 um against MN46's 8 um. The narrower device falls in another bin of
  the kit's model, so IB_CP came out at 0.47 to 0.49 of its old value, and Icp rose 1.66 to 1.69
  times from -40 to 125 C against 1.58 to 1.59.
- R40 at 54.6 um. This halves the reference core and MN48's drive from ncp as well.

Both also halved MP4 and MP5, and the worst up-down mismatch doubled to +1.05% and +0.96%.

## Results

The spur bench on decf9f4, with the same ring and scratch configuration, one run a corner and
end:

| corner, end | bands in use | crossover | least phase margin | Icp, code 1 | ref_spur | minutes |
|---|---|---|---|---|---|---|
| tt_27C_1v80, -40 C | 11 to 22 | 1.304 to 1.580 MHz | 62.4 deg | 23.6 uA | -70.5 dBc | 10.5 |
| tt_27C_1v80, 125 C | 17 to 31 | 1.399 to 1.608 MHz | 61.2 deg | 37.5 uA | -69.4 dBc | 7.0 |
| ss_125C_1v71, -40 C | 0 alone | 1.397 to 1.541 MHz | 63.7 deg | 20.7 uA | -74.4 dBc | 5.2 |
| ss_125C_1v71, 125 C | 0 to 6 | 1.410 to 1.566 MHz | 61.1 deg | 33.1 uA | -71.6 dBc | 6.1 |
| ff_n40C_1v89, -40 C | 43 to 60 | 1.217 to 1.693 MHz | 58.9 deg | 27.6 uA | -68.1 dBc | 9.1 |
| ff_n40C_1v89, 125 C | 53 to 63 | 1.351 to 1.467 MHz | 59.6 deg | 43.6 uA | -67.0 dBc | 7.1 |

The least crossover is band 57 at 5.3% below its VMID frequency at ff_n40C_1v89 and -40 C,
and the greatest is the same band 5.3% above it, because the cold ring's gain rises toward the
top of each band. Before the change the same runs gave ref_spur of -60.7 to -67.2 dBc. The
VCTRL ripple halved with the pump, and the spur fell by 6.1 to 7.3 dB.

benches/dev/pump_currents.py on decf9f4 gives Icp x R1 of 101.2 to 102.2 mV at -40 C and 175.6
to 176.0 mV at 125 C at code 0, 0.501 of the old pump, rising 1.72 to 1.74 times over
temperature as before. Up-down mismatch stays within -0.34% and +0.44% (it was -0.62% and
+0.46%), and code 3 over code 0 is 1.487 to 1.495. The pump's supply at code 3 with one side
on falls from 143 to 92 uA at tt_27C_1v80 and -40 C and from 227 to 145 uA at 125 C.
benches/dev/pump_start.py passes at every corner and end with both ramps, since sq_bias is
unchanged.

The model bench at tt_27C_1v80 on the same ring compares the two pumps:

| figure | old pump | halved pump |
|---|---|---|
| crossover, model bench | 2.12 to 2.94 MHz | 1.13 to 1.56 MHz |
| least phase margin | 55.1 deg | 61.5 deg |
| pump's charge under the MASH pattern, nonlinearity | 0.28% | 0.50% |
| jitter at N0 = 9.21: MASH, ring's bias, regulator, pump | 25.8, 9.9, 9.1, 1.0 ps | 13.0, 14.5, 14.0, 1.1 ps |
| jitter, worst channel (N0) | 29.5 ps (9.25) | 25.4 ps (9.3333) |
| frac_spur | -19.7 dBc | -26.2 dBc |
| lock time, worst target | 22.6 us | 22.5 us |

The halved pump lowers the jitter, but the drawn ring's larger gain lifts the terms of its own
bias and of the regulator, and the worst channel stays 0.4 ps over the 25 ps row. Moving the
pump up or down from here trades the MASH term against those two, and a fit of the two runs
gives less than 0.2 ps to gain.
The model bench's least crossover (1.126 MHz at 27 C) is lower than the spur bench's, because
it measures three bands in use and scales the others.
