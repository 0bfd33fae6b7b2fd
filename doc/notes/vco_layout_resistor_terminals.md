# Resistor terminals moved with the bank height

RIB and RC, the two long resistors of sq_vco's bias part, first stood on the bottom VSS rail.
Their upper terminals go to the IB and DEG tracks of the bias channel, so their height above
the channel depended on the height of the band bank. We redrew the block with the starvers at
1.67 times their fingers, the MIMs at 1.5 times their area and the switches at 1.5 times
their width, against a netlist scaled to match. The bank grew, RIB's upper terminal dropped
onto the DEG track, which passes it on metal1 on its way to RC, and LVS found DEG shorted to
IB.

The resistors now hang from the VREG rail, so their upper terminals keep their place above
the channel, and the bottom rail drops below the longest of them when the bank is shorter.
The resized drawing then matches its netlist and is clean in both decks.
