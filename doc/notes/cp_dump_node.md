# Pump current drifts when one side stays on

## Failure

With sq_pfd holding DN on (REF stopped, FB running) and VCTRL held at 1.25 V, the pump's down
current fell from 100.7 uA to 94.5 uA within 25 ns of DN rising (schematic,
tt_27C_1v80, IB from sq_bias, the held-side case of benches/pump.py run for 40 ns). The up
current with UP held moves by under 1% in the same time. The first version of the bench read
the currents 20 to 35 ns after the edge and reported a 6.1% mismatch at 1.25 V, against 0.22%
read 2 to 4.5 ns after it.

## Cause

While DN is on, the up source still dumps its 100 uA into VX, and the VX follower can take only
about a tenth of that. VX climbs at about 25 mV/ns and reaches 1.75 V after 25 ns. MP1C then
leaves saturation and its gate capacitance pulls VBPC, which is shared with the reference branch
and held only by the 5 uA in MP3 and MN3. VBPC rose by 40 mV, BN fell by 5 mV, and the down sink,
which copies BN, lost 6% of its current.

| time after DN rises | VX | VBPC | BN | down current |
|---|---|---|---|---|
| 1 ns | 1.24 V | 0.457 V | 0.729 V | 100.7 uA |
| 5 ns | 1.36 V | 0.459 V | 0.729 V | 100.3 uA |
| 15 ns | 1.61 V | 0.487 V | 0.727 V | 97.5 uA |
| 25 ns | 1.75 V | 0.498 V | 0.725 V | 94.5 uA |

## Fix

benches/pump.py now reads each held current 2 to 4.5 ns after its switch turns on, where VX has
moved by about 0.1 V, which covers every pulse of a locked loop (under 1.5 ns with the MASH
running). The circuit is unchanged. Pulses of several nanoseconds during acquisition will
walk VX away from VCTRL over a few cycles and move both currents by a few percent, which changes
the loop gain a little but not its sign. A follower that can sink and source the whole 100 uA,
or a separate cascode bias for the reference branch, would remove the drift.
