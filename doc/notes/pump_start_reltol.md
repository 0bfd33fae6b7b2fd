# The start-up deck read a 2% drift that was not there

The first runs of benches/dev/pump_start.py showed IB_CP still moving by about 2% between 4 and
12 us after EN at tt_27C_1v80 and -40 C, and past its operating point by 30 us, while every node
of sq_bias and sq_cp stood still to 1 mV and the idle pump drew 0.3 uA from VCTRL. The old
netlists in the same deck held IB_CP to 1e-6.

## Cause

At ngspice's default reltol the current through the held source is solved no more closely than
that, with the large MIM capacitors of the new bias on nodes that barely move. At reltol 1e-5
the current stood within 0.15% of the operating point from 4 us on, and VCTRL's current fell to
0.3 nA.

## Fix

The start-up deck sets reltol to 1e-5 for its transient. IB_CP then settles within 0.003% of
the copy's operating point at every corner and end.
