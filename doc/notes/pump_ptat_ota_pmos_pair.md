# Pump reference OTA lost its input pair when hot

The first OTA of the pump reference had a PMOS lvt pair (8/2 um) with NMOS loads, and its output
drove the sources' gate pg directly. At ff_n40C_1v89 and 125 C, ra came 20 mV above qa and
IB_CP was 18.8 uA against 14.2 uA for VT ln 8 / R40, 32% high (operating point, schematic,
pfet_01v8 sources at 32/2 um).

## Cause

Hot, the inputs sit at VBE, 0.57 V, and the pair's sources at 1.03 V. pg must stay at VDD less
the sources' VSG, 0.83 V there, so the pair's device on the output side had 0.20 V across it at
0.44 V of VSG and left saturation. The OTA's gain collapsed and the loop settled with the error
across its inputs.

## Fix

The pair is now NMOS lvt (MN44, MN45, 16/2 um) with PMOS lvt loads (MP44, MP45), so the output
sits near VDD less a VSG, where pg must be.
