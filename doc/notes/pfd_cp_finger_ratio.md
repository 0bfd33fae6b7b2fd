# Pump mirror ratio set by finger count

## Failure

In the first netlist of sq_cp the up source and the down sink differed by 11% (88.5 uA against
99.3 uA at VCTRL 0.85 V, schematic, tt_27C_1v80). The imbalance also pulled VX to the rail,
because the follower can only take up 10 uA of the difference between the two dumped currents.

## Cause

Each output was one device of ten fingers (nf=10 or nf=20) copied from a reference of one or two
fingers with the same width per finger. The kit's nfet_01v8 model does not give the same current
per finger at different nf. At L = 0.5 um, W = 3 um per finger and equal bias we measured:

| fingers | current per finger |
|---|---|
| 1 | 8.89 uA |
| 2 | 9.01 uA |
| 10 | 9.98 uA |

The PMOS units (two fingers of 4 um against twenty) matched exactly, so only the down path was
off.

## Fix

Every ratioed output is now built of repeated instances of its reference unit, ten of MP1 and
MP1C and ten of MN1 and MN1C. Ratioed devices must never differ in nf. After the change the
currents agree to 0.3% over VCTRL 0.45 to 1.25 V and VX follows VCTRL within 32 mV.

The pump was later redrawn with one 100 uA reference branch, copied 1:1 into the up and down paths with equal finger counts, so the repeated units are gone (cp_lean.md).
