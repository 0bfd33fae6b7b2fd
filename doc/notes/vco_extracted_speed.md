# The drawn ring runs at 0.70 to 0.88 of its schematic

## Symptom

sq_vco drawn at its schematic's sizes puts 37 to 42 fF of wire on each ring node (NA 38.1, NB
37.0, OSC 42.2 fF). The schematic carries 4 fF on OSC and nothing on NA and NB. With the
extraction in place of the schematic, the osc bench's deck runs each band at VMID at these
shares of its schematic frequency (benches/dev/vco_temperature.py on both netlists, -40 / 125 C):

| corner | band 0 | band 16 | band 32 | band 48 | band 63 |
|---|---|---|---|---|---|
| tt_27C_1v80 | 0.733 / 0.784 | 0.775 / 0.813 | 0.808 / 0.837 | 0.835 / 0.857 | 0.857 / 0.876 |
| ff_n40C_1v89 | 0.760 / 0.802 | 0.795 / 0.826 | 0.824 / 0.845 | 0.846 / 0.863 | 0.867 / 0.880 |

At ss_125C_1v71 the same runs were made for bands 0, 8, 16 and 24, since the tool's window
is too short for the slower bands there. They gave 0.703 / 0.760, 0.731 / 0.780, 0.755 / 0.796
and 0.775 / 0.812. The wire does not change with temperature, so the extracted ring also drifts
faster hot than its schematic. Band 0 at ss_125C_1v71 rises 7.7% from -40 to 125 C at VMID,
where the schematic falls 0.4%.

At ss_125C_1v71 the ring alone reaches 0.805 and 0.836 GHz in band 0 at VCTRL 1.25 V (-40 /
125 C, benches/vco_range.py), against 1.131 and 1.092 GHz on the schematic, so vco_range is
missed by 22.6%.

## Cause

The ring's sizes were set on the schematic, where the next stage's gates and the drains were
the whole load of a node, about 150 fF. The fast bands lose most, because the bank adds least
to them.

## Fix

Not in yet. The drawing was packed first (37 to 42 fF down to 31 to 37 fF a node, attempt 4
in doc/attempts.md), which leaves vco_range at -19.9%. The resized rings tried so far are
recorded there too. Those that reach the range bend too far hot for the loop's crossover
window (note "The resized ring bends hot"). The ring stays at its schematic's sizes meanwhile, and the benches of
signoff/sinquad.toml keep simulating its schematic with the wire-load estimates.

Two facts from those attempts bound the next one.

- Starvers made wider alone leave the hot ring short of switch drive. Wider standard-Vt PMOS
  switches restore the hot gain but make the ring drift faster with temperature. The drift
  was taken out instead by moving the fixed share of the starvers' bias from the PTAT mirror
  MPF to the resistor RF.
- At ff_n40C_1v89 and -40 C a ring with starvers twice as wide draws 2.3 mA, which is
  sq_ldo's current limit, 50 times the 45 uA that its sink MN2 pulls from the pass gate. VREG
  then sags by 20 mV and band 63's gain falls. MN2 at 24/2 um (68 uA) lifts the limit to
  3.4 mA.
