# Pump code steps came out 13% short

With source switches on the two code legs only (4/0.15 um a unit), code 3 over code 0 was 1.433
against 1.5 at tt_27C_1v80 at both ends (benches/dev/pump_currents.py, schematic). Up and down
were short alike, so the mismatch did not show it.

## Cause

A switch drops about 12 mV at 10 uA. With about 0.15 V of overdrive on the mirror, that took
13% off every unit of a switched leg and nothing off the 6-unit legs.

## Fix

The 6-unit legs (MPR, MP1, MN0, MN1) and MP0 carry the same switches, always on, sized per unit
(MPRS, MP1S, MN0S, MN1S, MP0S). Code 3 over code 0 is now 1.483 to 1.491 at every corner and end.
