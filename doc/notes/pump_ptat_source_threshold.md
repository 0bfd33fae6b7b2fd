# Pump reference sources pulled pg onto the OTA's tail at ss and -40 C

With the NMOS-input OTA and pfet_01v8 sources (32/4 um), IB_CP at ss_125C_1v71 and -40 C was
5.94 uA against 6.91 uA for VT ln 8 / R40, 14% low, with qa 6 mV above ra (operating point,
schematic, 1.71 V).

## Cause

The slow cold pfet_01v8 needed 1.41 V of VSG for 7 uA, so pg fell to 0.30 V, below the OTA's
tail node at 0.31 V, and MN44 stopped working as an amplifier.

## Fix

MP40 to MP42 are pfet_01v8_lvt at 16/4 um, and the OTA's loads are lvt at 2/4 um, the same
current density, so om sits near pg. pg now lies between 0.81 and 1.22 V over the corners and
ends, and the current is within -0.5% and +1.7% of VT ln 8 / R40.
