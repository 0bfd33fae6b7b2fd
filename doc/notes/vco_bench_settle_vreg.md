# Oscillator readings 0.5% fast 12 ns after the operating point

With the rebalanced sq_vco the loop bench's curve and its own lock point, one at 12 ns after
the operating point and a 16.7 ps step, the other at 40 ns and the loop's 25 ps step, put the
lock point 23 mV apart at tt_27C_1v80 and 52 mV apart at ss_125C_1v71. The ss loop then settled
60 mV above the curve's point, and vctrl_agree missed (`signoff sim signoff/sinquad.toml loop`
at each corner, schematic).

We read band 3 at VCTRL 0.80 V at ss_125C_1v71 through benches/oscillator.py, with signoff's
start-up lines, at several waits after the operating point:

| wait, step | frequency | VREG |
|---|---|---|
| 12 ns, 16.7 ps | 0.9395 GHz | 1.2418 V |
| 40 ns, 16.7 ps | 0.9340 GHz | 1.2434 V |
| 40 ns, 25 ps | 0.9331 GHz | 1.2434 V |
| 100 ns, 16.7 ps | 0.9352 GHz | 1.2455 V |

The step accounts for 0.1% and the wait for 0.6%. The starver bias and VREG are still moving
12 ns after the operating point, because the 1:12 converter and the larger fixed share load
them more than before, so the osc bench read every band fast.

Every oscillator reading now waits 40 ns after the operating point (SETTLE in
benches/oscillator.py), as the loop bench's own lock point already did. Between 40 and 100 ns
the reading still rises by 0.13% as VREG recovers. This moved the fastest band at
ss_125C_1v71 and 125 C from 1.043 to 1.0395 GHz, so osc_high is missed there by 0.05%, and at
-40 C from 1.149 to 1.1285 GHz (`signoff sim signoff/sinquad.toml osc --corner ss_125C_1v71`,
6 minutes).
