# Loop run time

The transistor loop holds about 520 MOSFETs in its first form, so its time per step decides
whether it can run in CI. We time a 100 ns run first (`python3 benches/transistor_loop.py --timing` in a
signoff run folder), then the whole run. Every figure below is from the schematic at
tt_27C_1v80, one ngspice thread, on this machine with other simulations running beside it.

| run | cells | ms per step | points per ns | transient | whole run |
|---|---|---|---|---|---|
| 100 ns timing, ngspice defaults with a 20 ps step limit | first cuts | 16.2 | 66 | 107 s | 143 min predicted for 8 us |
| 100 ns timing, xtrtol 7, 40 ps step limit, abstol 1e-10, vntol 1e-5 | first cuts | 14.0 | 33 | 47 s | 24.8 min predicted for 3.2 us |
| 3.2 us loop, not locked (VREG at its floor) | first cuts | 13.1 | 34 | 1435 s | 25 min |
| 3.2 us loop, locked | first cuts, lighter regulator floor | 10.8 | 33 | 1150 s | 20.1 min |
| 100 ns timing, lean pump, PFD and P retiming | 360 MOSFETs | 7.4 | 33 | 24 s | 13.4 min predicted for 3.2 us |
| 3.2 us loop in `signoff run`, three corners side by side | 360 MOSFETs | 11.9 | 33 | 1253 s | 21 min at tt; ss_125C_1v71 19 min; ff_n40C_1v89 over 30 min |
| 2.6 us loop in `signoff run` (CI) | 360 MOSFETs | | | | 13.7 min at tt (315 s/us), 13.0 min at ss_125C_1v71, 17.6 min at ff_n40C_1v89; CI 18.6 min |
| the same, a second CI run | 360 MOSFETs | | | | 11.5 min at tt (264 s/us), 10.8 min at ss_125C_1v71, 16.7 min at ff_n40C_1v89; CI 17.3 min |
| 3.1 us loop at a 40 ps step, repaired blocks, presets measured in the bench | 360 MOSFETs and the repaired bias, regulator and ring | | | 292 s/us | 25 min at tt, of which 9.5 min of presets |
| 3.1 us loop at a 25 ps step, pump and filter measured beside the search | the same | | | 408 s/us | 25.3 min at tt, of which 3.4 min of presets |
| the same in `signoff run` (CI, 0333f0d), with other runs beside it | the same | | | 497 s/us (tt), 556 s/us (ff_n40C_1v89) | 33.3 min at tt, 33.4 min at ff_n40C_1v89; CI 56 min |
| 3.1 us loop at tt with sq_ldo preset at the running load, `signoff sim` | the same | | | 471 s/us | 30.9 min, of which 5.9 min of presets |
| the same in `signoff run` (CI, 324d1b6), with other runs beside it | the same | | | 600 s/us (tt), 528 s/us (ss_125C_1v71), 670 s/us (ff_n40C_1v89) | 39.2, 36.6 and 38.6 min |
| the same in a CI run of 13a666c on 2 cores (taskset), other runs beside it | the same | | | 596 s/us (tt), 651 s/us (ss_125C_1v71) | 42.5 and 44.5 min, of which 8.0 and 9.9 min of presets |
| rebalanced sq_vco and the regulator measurement, `signoff sim` at each corner, other runs beside it | the same | | | 434 s/us (tt), 421 s/us (ss_125C_1v71), 540 s/us (ff_n40C_1v89) | 27.6, 26.8 and 38.8 min, of which 6.7, 5.8 and 5.1 min of presets (ff_n40C_1v89 without the regulator measurement) |

ngspice lowers trtol to 1 wherever XSPICE devices sit in a deck, which doubled the points of
this run. The only XSPICE parts here carry the modulator's word at 100 MHz, so the bench sets
xtrtol back to ngspice's usual 7. Looser abstol and vntol cut the Newton iterations by about a
tenth. Gear integration and KLU were tried and were no faster.

The stop time is the model's settling time plus 2 us, at most 12 us. The model is fitted to
the bench's own block measurements at its corner (doc/model.md), and at tt it settles in
0.59 us from the 0.92 ns phase error, so the run stops at 3.13 us. Phase error and counts are
judged over the last 2 us.

In `signoff run` the three corners run side by side, and the slowest sets the time of CI. The
ff_n40C_1v89 run takes about half as long again per microsecond as tt, because it needs about a
fifth more Newton iterations a point and more points. At 3.2 us it ran over the bench's 30
minutes, so the stop was brought to 2.6 us.

To cut the time per step the first cuts were redrawn with fewer devices where that cost no
figure: the pump's ten repeated source units became one 100 uA reference branch copied 1:1
(78 to 36 MOSFETs), the divider's P retiming became three dynamic latches (94 to 8), and the
PFD's kit flip-flops became our own transistors.

The largest step was cut from 40 to 25 ps because the trapezoidal rule runs the ring slow by
about 0.3% at 40 ps and 0.16% at 25 ps, which moved the settled VCTRL by 24 and 12 mV against the
osc bench's curve (doc note "Loop settled 36 mV above the osc curve's lock point"). That costs
about 40% more points. No separate 100 ns timing run was made at the new step, and the two tt
runs above are whole loop runs through `signoff sim` with other simulations beside them. The
bench's limit is 60 minutes, because ff_n40C_1v89 took about 1.3 times as long as tt per
simulated microsecond in every earlier run.

## Two runs in place of the whole loop

The whole loop took 36 to 39 minutes a corner in CI, past the specification's 30, so the loop
bench now runs its two runs in that place (benches/settling.py and check_run() in
benches/transistor_loop.py):

- the settling run: sq_pfd, sq_cp, sq_lf, sq_bias and sq_ldo on transistors, the oscillator an
  XSPICE d_osc on the band's measured curve with the ring's measured control lag, VREG
  sensitivity and supply current, and the divider XSPICE gates that read P as sq_fbdiv does,
  from the model's lock point to the model's settling time plus 2 us, at a 100 ps step limit;
- the check run: the whole loop deck on transistors, started at its own lock point, with REF
  1 ns ahead of the first FB edge past the modulator's fill and ten reference cycles compared.
  A first 100 ns pre-run with the detector off measures the ring's own frequency and trims
  the preset VCTRL to put it on N0 x 100 MHz (note "The check run's phase gain rested on where
  it fell in the modulator's pattern"), and a second finds that edge. The table below was
  measured before the trim and with a 60 ns pre-run.

| run (schematic, ss_125C_1v71, `signoff sim`, nothing else running) | transient | wall time |
|---|---|---|
| presets: search, bracket, the loop's own lock point, pump, filter | | 4.8 min |
| regulator: ring deck to 180 ns, load deck | | 1.0 min |
| check run: 60 ns pre-run and 145 ns | 18 s and 56 s | 1.1 min |
| settling run: 30 ns pre-run and 2.89 us | 143 s (49.5 s/us) | 2.4 min |
| whole bench | | 9.9 min |

In CI of cd103be, with the other benches beside it on 8 cores, the loop bench took 20.2, 17.6
and 18.4 minutes at tt_27C_1v80, ss_125C_1v71 and ff_n40C_1v89: presets 13.4, 11.1 and 10.7
minutes (the regulator's two runs 1.8, 1.7 and 2.2 of them), the check run 2.2, 1.9 and 2.5
minutes, and the settling run 72 to 81 s a simulated microsecond.

The whole loop on transistors is still there, as `make loop-whole CORNER=...` outside CI.

## CI on two cores

signoff runs as many benches side by side as the machine has cores. We ran CI of 13a666c in a
fresh clone pinned to two cores with taskset, with other simulations running on the other six.
pytest took 1 minute. The osc runs took 3.3 to 13.4 minutes each (47 CPU-minutes in all), spur
28, model 37 and logic 1.7, and the loop bench 42.5 and 44.5 minutes at tt and ss_125C_1v71. We
stopped the run there, about 105 minutes in, with the loop at ff_n40C_1v89 and the faults still to
run, so the whole run would have passed 150 minutes. On two cores the loop bench takes more than
the specification's 30 minutes a corner, where its two-run form (a settling run with behavioural
oscillator and dividers, and ten reference cycles on transistors started in lock) should take
its place. That form is not built, and the item stands in signoff/pending as ci_time.

To cut the faults' share, the oscillator fault (the fixed-share mirror of sq_vco drawn narrow,
six osc runs) was replaced by a loop filter fault that the model bench catches at tt alone (one
run of about 13 minutes).

CI of cd103be, with the two runs in place of the whole loop, took 60 minutes on 8 cores: pytest
and the build about 1.5 minutes, the benches 37.6 minutes and the faults 21.8 minutes (two
model runs at tt and the logic bench, side by side). Its benches' minutes add up to about 252
(osc 96.6, spur 44.0, model 53.6, logic 1.5, loop 56.2) and the faults' to about 45, each
measured with the others beside it. On 2 cores that is about 150 minutes if a bench takes as
long as it did here, and less if it runs faster alone (the loop bench took 9.9 minutes alone at
ss_125C_1v71 against 17.6 in CI); CI was not timed on 2 cores, so ci_time stays in
signoff/pending.

## CI with the drawn divider

CI of 26282d8 ran both configurations in a fresh clone on 8 cores with nothing else running, in
38 minutes: pytest 0.7, the sinquad benches 25.4, its faults 10.9 and signoff/sq_qdiv.toml
1.0. The minutes that the benches and faults printed add up to 163.2.

| bench or fault | runs | printed minutes |
|---|---|---|
| osc | 6 | 37.8 |
| model | 3 | 24.4 |
| loop | 3 | 24.5 |
| supply | 1 | 20.7 |
| spur | 6 | 16.3 |
| quad | 50 | 9.6 |
| qdiv (sq_qdiv) | 50 | 6.5 |
| logic | 1 | 0.9 |
| faults cp_reference_width, lf_zero_resistor, watchdog_ref2 | 3 | 10.9, 10.8, 0.9 |

signoff takes the mismatch samples of the quad and qdiv rows at tt_27C_1v80 alone. The loop
bench took 7.6 to 8.5 minutes a corner against 17.6 to 20.2 in CI of cd103be, with the same
bench and blocks but for sq_qdiv. We have not found the cause of that difference, and 11.3
minutes at tt_27C_1v80 by `signoff sim` before CI, with one other simulation beside it, lies
between them. CI has not been timed on 2 cores.

CI of c89d5fe, in a fresh clone on 8 cores with nothing else running, took 29 minutes (pytest
0.6, sinquad benches 21.0, its faults 6.6, sq_qdiv 0.6) and gave the figures of 26282d8 to every
printed digit. Its benches and faults printed 130.0 minutes: osc 32.9, loop 19.7, model 20.0,
supply 16.6, spur 13.6, quad 9.0, qdiv 3.8, logic 0.7 and the faults 13.7 (rounded a bench at a
time).

## CI on two cores, pinned

Three CI runs were made on two cores with `taskset -c 0,1 bash .ci/run` (or cores 2 and 3) in a
fresh clone, so that signoff saw two cores and ran two benches side by side. The benches took
less time each than with eight side by side (the loop bench 4.8 to 6.2 minutes a corner against
7.6 to 8.5), so their printed minutes add up to less than on eight cores.

| CI | cores, what else ran | result | time | printed minutes (benches and faults) |
|---|---|---|---|---|
| 85abffb | 0 and 1; CI of 02fbfb2 on cores 2 and 3 for its last 31 minutes, single-corner benches on other cores at times | red: the osc bench's operating point at ff_n40C_1v89 failed | 61.7 min | 113.4 (one osc run printed none) |
| 02fbfb2 | 2 and 3; CI of 85abffb on cores 0 and 1 for its first 31 minutes, single-corner benches on other cores at times | red: four operating points failed (note "Operating points failed once sq_ckbuf lost its latch") | 55.5 min | 106.1 (three runs printed none) |
| 81d098c | 0 and 1; `make loop` on cores 4 to 7 for its last 10 minutes | green: sinquad SIGNOFF OPEN with every failed row pending, sq_qdiv SIGNOFF PASS | 64.7 min | 125.5 |

In CI of 81d098c pytest took 0.5 minutes, the sinquad benches 54.5, its faults 7.4 and the
sq_qdiv configuration 2.4. Its printed minutes: osc 41.5 (six runs, each with its chain-speed
search of four runs), supply 15.2, loop 16.3, model 15.2, spur 11.5, quad 7.0, qdiv 4.3, logic
0.6, and the faults cp_reference_width 6.6, lf_zero_resistor 6.6 and watchdog_ref2 0.7. The
chain-speed search takes about 1.5 minutes of each osc run. These 125.5 minutes leave about 55
of the 180 for the power and flow benches.

CI of aaed893, whose decks are those of 81d098c but for the chain-speed deck's quadrature
divider on its own supply source, ran on all eight cores with nothing else running: green in
26.8 minutes (pytest 0.5, sinquad benches 19.0, faults 6.6, sq_qdiv 0.7), every row's figure
equal to that of 81d098c, and 133.6 printed minutes (osc 45.1, model 17.7, loop 17.5, supply
15.3, spur 12.2, quad 7.0, qdiv 4.2, logic 0.7, faults 13.9).

With these two runs, under 100 minutes on two cores and under 30 on eight, ci_time left
signoff/pending.

CI of 2cc5c6d adds the stock flow of the logic to the build and the power and flow benches to
sign-off. On all eight cores it was green in 33.7 minutes: the build with the flow about 7
(the flow 6 minutes on two threads), pytest 1.2, the sinquad benches 18.3, its faults 6.7 and
sq_qdiv 0.7. For six of those minutes a second flow run of the working tree ran beside it on
two threads. Its printed minutes add up to 131.0: osc 42.5, loop 16.4, model 16.0, supply
14.6, spur 10.8, quad 7.0, qdiv 4.6, power 4.5, logic 0.7, flow 0.0 (it reads the flow's
reports), and the faults 13.8. It was not run on two cores. Taking 81d098c's 64.7 minutes
there and adding the flow's 6 and the power bench's 4.5, we expect about 76 minutes.

CI of 5c99efc adds the other end's gain to the osc bench and the loop's margins to the spur
bench. On eight cores with nothing else running it was green in 38.5 minutes, and its printed
minutes add up to 169.4: osc 57.9, spur 26.0, loop 17.4, model 17.0, supply 16.3, quad 8.0,
qdiv 6.0, power 4.9, logic 0.7 and the faults 15.2. That leaves 10.6 of the 180. Scaled from
81d098c's two-core run by the printed minutes, with the flow's 6 minutes added, a two-core run
should take about 93 minutes; it was not run.

CI of 2aa0304, with the loop margins formed once for both benches and the pump deck's detector
started idle, was green in 39.0 minutes on eight cores, `make loop` beside it on two cores for
its first 6.4 minutes. Printed minutes 170.0: osc 56.1, spur 29.5, loop 17.8, model 17.7,
supply 16.2, quad 7.8, power 4.8, qdiv 4.4, logic 0.8, faults 14.9.

CI of fe5736a, with the ring whose hot gain holds, the PTAT pump with its code and the
re-derived filter, was green in 37.2 minutes (2234 s) on eight cores in a fresh clone, with
`make loop-whole` at tt running beside it on one core. The build with the flow took about 6.5
minutes, pytest 1.0, the sinquad benches 22.0, its faults 7.0 and sq_qdiv under 1. Printed
minutes 170.7:

| bench or fault | runs | printed minutes |
|---|---|---|
| osc | 6 | 56.5 |
| spur | 6 | 28.3 |
| loop | 3 | 18.4 |
| supply | 1 | 17.9 |
| model | 3 | 16.8 |
| quad | 50 | 7.8 |
| power | 1 | 5.0 |
| qdiv (sq_qdiv) | 50 | 4.3 |
| logic | 1 | 0.9 |
| flow | 1 | 0.0 |
| faults lf_zero_resistor, cp_reference_width, watchdog_ref2 | 3 | 6.9, 6.9, 1.1 |

That leaves 9.3 of the 180. It was not run on two cores, and scaled from 81d098c's two-core run
by the printed minutes, with the flow's 6 minutes added, a two-core run should take about 94
minutes.

The loop bench took 6.2, 5.6 and 6.6 minutes at tt_27C_1v80, ss_125C_1v71 and ff_n40C_1v89:
presets 3.8, 3.3 and 3.7 minutes (the regulator's two runs 0.6, 0.5 and 0.6 of them), the check
run 0.7, 0.6 and 0.9 minutes, and the settling run 25, 23 and 30 s a simulated microsecond.

The whole loop on transistors at tt_27C_1v80 (`make loop-whole` on fe5736a, beside that CI)
took 18.4 minutes, 3.6 of them presets and 0.6 the regulator's step, at 287.5 s of CPU a
simulated microsecond over 2.98 us (doc/loop_whole.md). The ring before its hot gain was mended
took 36 to 39 minutes a corner in CI. The whole loop at the three corners would add about 36
printed minutes, past the 180 that lets CI land on two cores, so CI keeps the two runs.

CI of 4d71b79 adds the pattern and the channels to the model bench at tt and stops the
chain-speed search after two runs. On eight cores, with the long runs of `make startup` and
`make pattern` on four more processes beside it, it was green in 52.4 minutes, and its benches
printed minutes inflated by the load. CI of 4d47b51, with the same benches, ran on six cores
(`taskset -c 2-7`) while two cold-start runs held the other two. It was green in 43.3 minutes:
the build with the flow about 6, pytest 1.1, the sinquad benches 26.2, its faults 9.0 and
sq_qdiv under 1. Its printed minutes add up to 163.6: osc 43.8, spur 28.0, model 19.3, loop
18.7, supply 17.8, quad 6.9, power 5.0, qdiv 4.5, logic 0.8, flow 0.0 and the faults 18.6. It
was not run on two cores.

CI of d4ef8b0, whose benches and circuits are those of 4d47b51, ran on all eight cores with
nothing beside it. It was green in 39.6 minutes with the same figures, pytest 834 passed,
sinquad SIGNOFF OPEN with its two open rows pending and sq_qdiv SIGNOFF PASS, and its printed
minutes added up to 170.8 (osc 45.7, spur 29.2, model 19.9, loop 19.8, supply 18.9, quad 7.2,
power 5.6, qdiv 4.5, logic 1.0 and the faults 19.1).

The cold start of `make startup` is not in CI. Its runs took 13 to 27 minutes at tt and ss and
76 and 87 minutes at ff_n40C_1v89 (doc/startup.md), so its six runs alone would pass the 180.
