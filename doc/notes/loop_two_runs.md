# Two faults met while building the loop bench's two runs

## The settling run's divider shared node names with the modulator

The first settling decks (ss_125C_1v71, the CI netlists of 79b6687, run by hand) gave FB edges
for about 27 ns and then none. The behavioural divider drove a digital node d_fb, and its P
bridge drove d_p2 to d_p0, the very names that cosim.lines() gives the modulator's FB input and
its outputs. XSPICE took each node with two drivers as unknown, the counter's next state went
unknown, and it stopped. ngspice printed no warning.

Fix: the divider's nodes are d_fbdiv and d_pr2 to d_pr0, and `tests/test_settling.py` holds
every digital node of the deck to one driver.

## The check run's first lock point was 15 mV off

The check run first turned its mean frequency over the ten cycles into a lock point through the
curve's slope. At ss_125C_1v71 it gave 0.8587 V (vctrl_agree 30.6 mV, a miss), where the whole
loop had settled at 0.8441 V in CI of 79b6687. With FB 1 ns late VCTRL rises about 60 mV over the
ten cycles, and the ring, then 16 ns behind VCTRL, follows it late while VREG sags under the ring's
extra current, so the mean frequency lags the mean VCTRL.

Fix: the model, started where the check run started, is fitted to the run's ten FB edges with
the VCTRL offset as the one free figure, and the ring's lock point is the model's less that
offset (transistor_loop.py, ring_lock_point()). On the same record it gave 0.8447 V with 6.4 ps
rms misfit, and in CI of cd103be 11.7, 17.2 and 7.9 mV with 2.7 to 5.3 ps rms. A run that
miscounts is not fitted.
