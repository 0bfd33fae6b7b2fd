# sq_vco off band capacitors floated below ground

The bottom plate of a band capacitor whose switch is off had no DC path. The ring's swing
coupled through the capacitor and pumped the plate through the switch's drain junction, and the
plates sat near -0.43 V in the first loop. The load that such a band presents then depends on
how the ring started and on the junction, not on the code alone.

Each of the eight plates now has a pfet_01v8_lvt of W = 0.42 um and L = 1 um to VBN, with its
gate on the band bit. While the bit is low the device conducts weakly and pulls the plate
toward VBN through a resistance far above the capacitor's 5 kOhm at 1 GHz, so the band still
loads the ring as an off band. While the bit is high the gate is at VDD and the device is off,
so VBN carries no DC current in either state.

In band 16 at VMID (tt_27C_1v80, schematic, 30 to 60 ns of a run from oscillator.measure) the
held plates of B3, B2 and B0 average 0.39 to 0.43 V and swing between -0.17 and 1.0 V, with
VBN at 0.76 V. The plate's mean settles below VBN because the swing is rectified by the hold
device and the switch's junction, and the low peak still dips 0.17 V under VSS, well short of
forward bias. A shorter hold device would centre the plate nearer VBN at the cost of a lower
impedance at 1 GHz; we have not tried it.
