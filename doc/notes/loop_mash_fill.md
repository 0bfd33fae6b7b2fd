# The modulator's pipeline fill in the loop benches

After the modulator was pipelined, p is 0 for the first seven FB edges after reset, a divide of
8, before the MASH 1-1 sequence starts. The model (model/mash.py, mash11) gives the same, and
its first LATENCY ratios are 8.

## Cause

Everything that used mash11 as the sequence of a locked loop then began with seven short
periods. The synthetic records of tests/test_loop_measure.py and tests/test_model_response.py
put FB up to 6 ns off REF, so edges were paired with the wrong REF edge, and the model's phase
step started with an extra kick of about 10 VCO periods. In the loop bench the co-simulated
modulator leaves reset at 2 ns, and the check run's first compared edge (the first FB edge past
40 ns) fell inside the fill, where the pump would have answered the short periods and not the
1 ns step.

## Fix

- mash.settled() gives the sequence once the pipeline has filled. The spur, noise and chain
  speed benches, the spread model's Python profile and the synthetic records use it, and
  loop.phase_step starts at entry LATENCY by default.
- The loop bench compares no FB edge before MASH_FILL, nine ratio-8 periods after the
  modulator's reset (79 ns at N0 = 9.37), and its pre-runs last 100 ns. The check run's and
  the settling run's expected sequences stay mash11 from reset, so the fill is matched and
  taken out as before.
- The first loop bench run after this (tt_27C_1v80) locked and counted right but gave no
  overshoot or settling agreement, because the comparison still took the second FB edge as
  the first compared one (initial phase error -68 ns). It now takes the first FB edge after
  the first REF edge, and the same record then gave 1.34% and 0.38%.

The loop bench at tt_27C_1v80 then met every row: locked 1, check_count_diff 0,
check_mash_errors 0, overshoot_err_pct 1.34, settle_err_pct 0.39 and vctrl_agree_mv 11.37,
where the last CI had 1.14, 0.45 and 11.58.
