# The check run's phase gain rested on where it fell in the modulator's pattern

## Failure

With sq_mash11's new start state (7df7c03), the loop bench at tt_27C_1v80 (`make loop`) missed
lock_tt and lock_corners. The check run counted right, followed the modulator and moved VCTRL
the right way (+4.75 mV), but over its ten cycles FB lost 12.4 ps of phase where it had gained
125 to 298 ps before.

## Cause

The check run starts from the preset, which is the lock point of the ring alone. The whole
loop's ring needs about 12 mV more (vctrl_agree 12.1 mV), so it starts about 0.7% slow, and
for the first cycles that drift works against the pump. Whether ten cycles show a gain then
depends on the true phase error at the start. REF is set 1 ns ahead of a raw FB edge, so the
true error is 1 ns less the modulator's accumulated error at that entry of its sequence.

The model, started where the check run started and fitted to it, reproduced this. On the old
sequence the start fell on an entry that left a true error of 1.42 ns and a gain of 247 ps. One
entry later the gain would have been -95 ps. On the new sequence the true error is 0.94 ns, and
the gain is 1.5 ps. Started on frequency, the same model gains 294 to 750 ps at each of the
five entries tried, on either sequence.

## Fix

The check run now starts on frequency. A first pre-run, with the detector off, measures the
ring's own frequency from its FB edges after the bias and VREG settle. The band's measured
curve turns the error into a VCTRL step, and both the preset VCTRL and the C1 node take it.
The second pre-run then sets REF's timing as before (benches/transistor_loop.py ring_trim(),
tests in tests/test_loop_bench.py). The check prints its step as check_trim_mv. The lock point
that the fit gives, and so vctrl_agree, does not depend on where the run starts.
