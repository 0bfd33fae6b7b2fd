# Taller starver fingers shorted VREG to VSS in sq_vco's drawing

## Symptom

In the working copy that drew the ring stages of trial A4 (doc/attempts.md, attempt 6), MPS and
MNS at 1.4 times their width as 18 and 9 fingers of 6.72 um gave a layout in which netgen
found VREG and VSS shorted (the substrate's net). The same script with only MN and MQ resized
extracted without a short.

## Cause

Not traced. layout/sq_vco.tcl places the VBP and VBN gate bands, the MP and MQ row and the
n-well edge from the finger widths, and a taller finger moves them against the fixed rails and
taps. Which shape met which was not looked for.

## Fix

The starvers kept their 4.8 um fingers and took more of them (26 for MPS, 13 for MNS, 1.44
times as wide). That drawing matched its schematic in netgen, with three metal2 spacing errors
left, one a stage. The committed drawing (15bf29e) keeps those fingers, and the errors went when
the output strap over MP and MQ was drawn 0.32 um wide. At 0.26 um the vias' metal2 stood
0.03 um proud of it and left a 0.06 um notch against the spine, which now passes close by
because MN's ten fingers put the spine over MQ's columns.
