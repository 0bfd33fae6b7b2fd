# Loop filter and pump for the ring whose hot gain holds

## Symptom

With sq_vco's hot gain mended (note "sq_vco lost two thirds of its gain from -40 to 125 C"), the PTAT pump at code 1 and the
filter as it was, the VMID gain of the bands in use rose to about 300 to 340 MHz/V at 27 C, so
the crossover would have run near 2 MHz. We re-derived the filter with model/filter_design.py
for the window's geometric centre, from hand figures of the pump (benches/dev/pump_currents.py)
and the ring (benches/dev/vco_temperature.py) at both temperature ends of every corner, and
the spread of crossovers by hand came out at 1.22 to 1.72 MHz with at least 58.8 deg. R1 went
to 5.16 kOhm (21.2 um) and C2 to 3.7 pF (43 um), C1 stayed at 86.9 pF.

The spur bench at ff_n40C_1v89 (`signoff sim signoff/sinquad.toml spur --corner ff_n40C_1v89`,
schematic) then gave 1.62 to 2.10 MHz at -40 C and 1.38 to 1.91 MHz at 125 C, with at least
59.6 deg. The crossover was 13 to 23% above the hand figures, so loop_crossover_high missed.

## Cause

The hand figures took each band's gain 5.3% from VMID as the smaller share that the ring's deck
reports for the two sides (0.92 to 0.96 cold). Cold, the other side runs above the VMID gain,
and the bench's greatest crossover was on band 60 at 5.3% above its VMID frequency.

## Fix

R40 in sq_bias went from 22.7 to 26.7 um, which scales the pump by 6/7 at every code and keeps
code 1 in the middle of the pump table, so software can still move a quarter of the bank one
step down or two up. The filter stays as re-derived. At ff the bench's figures scale to about
1.19 to 1.80 MHz. The CI run after the change gives the figures at every corner.
