# Pump legs ran 15% under their unit count cold

In the first netlist of the coded pump, MP0 was a plain diode and the 6-unit legs copied it. At
tt_27C_1v80 and -40 C an IB of 7.49 uA gave 38.4 uA at code 0, 5.13 units, and 5.54 units at
125 C, so Icp rose 1.75 times over temperature where IB rose 1.62 times (benches/dev/
pump_currents.py, schematic).

## Cause

MP0 had 1.17 V across it and the legs 0.17 V, set by the cascode bias. At L = 0.5 um that
difference in drain voltage cost 15% cold and less hot.

## Fix

MP0 now has its own cascode (MP0C on VBPC), so its drain sits where the legs' drains sit. Code 0
is 6.03 units at both ends.
