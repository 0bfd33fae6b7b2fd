# A flat share gave the pump reference a second state

We tried a flat share in the pump reference as two equal res_high_po_1p41 resistors from qa and
from ra to VSS, which adds VBE / RB to each side's VT ln 8 / R40. With 1000 um each the core
worked at every corner and Icp x R1 rose 1.39 to 1.40 times from -40 to 125 C. With 500 um
each, the operating point at tt and 27 C came out at 1.7 uA, with qa at 0.2 V and ra at 0 V,
and with 250 um each the operating points at ss and ff came out far off at one or more of
-40, 27 and 125 C (operating points of a trial netlist, schematic).

## Cause

At low current the resistors carry the whole current before the PNPs conduct, and both OTA
inputs then follow the same resistor, so the loop has a low state of its own. MN48 sees enough
current on ncp in that state to release the kick.

## Fix

The design stays at pure PTAT, as planned, with no RB. A flat share must be added with a length
that passes benches/dev/pump_start.py at every corner and end, and MN48's threshold may have to
move with it.
