# Self-biased PTAT core ran out of headroom cold

The first cut of the pump reference was a self-biased VT ln 8 cell: two equal NMOS (nfet_01v8,
8/2 um) with their sources on the one-emitter PNP and on R40 over the eight emitters, under a
1:1 PMOS lvt mirror. At tt_27C_1v80 and -40 C the NMOS diode's drain sat at 1.66 V (0.83 V of
VBE plus 0.83 V of VGS), which left the PMOS above it 0.14 V. The two sides carried 3.8 and
4.7 uA against 7.8 uA for VT ln 8 / R40 (operating point, schematic, 1.8 V).

## Cause

The cell needs VBE plus an NMOS VGS plus a PMOS saturation voltage from one supply, about
1.74 V cold, and the unequal drain voltages of the two sides put a few millivolts of VGS error
against a 44 mV VT ln 8. With nfet_01v8_lvt at 32/2 um the current was still 6.5 uA, 17% low
cold, and rose 1.93 times from -40 to 125 C against 1.57 for VT ln 8 / R40. The ss corner at
1.71 V has less room again.

## Fix

An OTA now holds qa at ra, and the sources need only their saturation voltage above VBE. The
current is within 1.7% of VT ln 8 / R40 at every corner and end.
