# HOLD switch too weak above VMID

## Failure

With the first HOLD switch (NMOS 1/0.3 um, PMOS 2/0.3 um) the 61 pF filter load took 12.6 us to
come within 10 mV of VMID from VCTRL = 1.25 V, and 8.4 us from 0.45 V (schematic, tt_27C_1v80,
VMID through 30 kOhm). The 30 kOhm source alone needs 6.8 us, so the switch added up to 6 us.

## Cause

Both ends of the switch sit near 0.85 V. The PMOS has about 0.85 V of gate drive against a
threshold near 1 V, so it hardly conducts, and the narrow NMOS carried the whole current with
its source near VMID and its gate drive cut by body effect.

## Fix

Both devices were widened to 4/0.3 um. The settling to 10 mV is now 7.1 us from 0.45 V and
8.6 us from 1.25 V, close to the source's own 6.8 us. The wider switch costs no leakage, because
with HOLD low both gates sit beyond both ends of the switch. The pump's whole off leakage is 43 pA
at ss_125C_1v71 over VCTRL 0.45 to 1.25 V with VMID at 0.85 V.
