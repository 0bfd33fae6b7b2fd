# Antenna diodes missing from the routed netlist

With the routed Verilog and its SPEF in a bare sta session, every corner report began with
warnings that instance ANTENNA_1:DIODE and net ANTENNA_1 were not found.

## Cause

The flow writes 6_final.v without physical-only cells, and the antenna diodes that detailed
routing adds are among them, while 6_final.spef still holds their pins and nets. The
diodes' gate load was therefore missing from the timing.

## Fix

The corner sessions run in openroad and read 6_final.odb, which holds every cell, with the
SPEF. The warnings are gone. The power bench, which reads 6_final.v, should expect the same
warnings for the diodes' nets.
