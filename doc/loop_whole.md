# Whole loop on transistors at tt

`make loop-whole CORNER=tt_27C_1v80` runs the loop bench with the whole loop deck on transistors
until it settles, in place of CI's settling run and ten-cycle check run. Every analog block is a
schematic with wire-load estimates except sq_qdiv, which is extracted, and sq_mash11 runs in
d_cosim. The figures below are from one run on fe5736a (`signoff sim` in the work tree, one
ngspice thread, beside CI of the same commit on the other cores).

The bench presets band 26 at VCTRL 0.8457 V and VREG 1.276 V with the pump at code 1, starts
920 ps from lock, and stops at 2.98 us, the model's settling time plus 2 us.

| figure | whole loop on transistors | model from the same start |
|---|---|---|
| locked, FB and REF count difference over the last 200 cycles | 1, 0 | |
| phase-step overshoot | 12.93% | 12.52% |
| 5% settling time | 0.890 us | 0.889 us |
| overshoot difference (agree_overshoot, at most 20%) | 3.19% | |
| settling difference (agree_settling, at most 20%) | 0.09% | |
| settled VCTRL, its wander | 0.8545 V, 1.88 mV | |
| settled VCTRL less the osc curve's lock point (vctrl_agree) | 13.72 mV | |
| mean phase error, MASH taken out | -25.2 ps | |
| VCTRL offset given to the model | -8.79 mV | |

The model is started with the same MASH sequence, phase error and VCTRL offset from its own lock
point as the transistor run has from its settled VCTRL, so both see the same phase and frequency
step. The transistor run took 287.5 s of CPU for each simulated microsecond, 18.4 minutes with
the presets (3.6 minutes) and the regulator's step (0.6 minutes). The ring before its hot gain
was mended took 36 to 39 minutes a corner in CI, past the specification's 30, which is why two
shorter runs stand in CI for the whole loop. At 18.4 minutes the whole loop is now inside the 30,
but run at the three corners it would add about 36 printed minutes to CI's 170.7, past the 180
that lets CI land on two cores, so CI keeps the two runs for now (signoff/pending, loop_whole_ci).
The whole loop has been run at tt only.

The settling run in the same CI stops at the same time with a 36.0% overshoot against the
model's 36.0%. It starts with no VCTRL offset from its settled value, so its model run sees the
phase step alone, and the two runs' overshoots are not compared with each other.
