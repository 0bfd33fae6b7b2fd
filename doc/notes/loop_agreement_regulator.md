# Loop agreement: the regulator's sag, not a fast ring gain

The CI run of 324d1b6 (schematic) missed agree_overshoot at tt_27C_1v80 and ss_125C_1v71. We
reran its comparison offline from the run's records (`benches/transistor_loop.py --recompare`,
present model), which gives the CI figures to the precision of the printed presets:

| corner | overshoot, transistors / model | difference | settling, transistors / model | difference |
|---|---|---|---|---|
| tt_27C_1v80 | 28.8 / 21.4% | 25.7% | 0.936 / 1.101 us | 17.7% |
| ss_125C_1v71 | 28.9 / 17.1% | 40.9% | 1.216 / 1.255 us | 3.2% |
| ff_n40C_1v89 | 33.8 / 27.9% | 17.3% | 0.850 / 0.885 us | 4.1% |

## A fast ring gain widens the gap

A fast term of the size seen before (f = f(VCTRL) + K_f (VCTRL - VCTRL_slow), K_f 30% of the
curve's slope, 60 ns lag) lowered the model's overshoot to 17.2, 13.4 and 22.7% at tt, ss and
ff. Extra gain at high frequency is phase lead, so it damps the loop further.

We then measured the ring's VCTRL step at the loop's lock points with sq_bias, sq_ldo, sq_vco,
sq_ckbuf and sq_qdiv on transistors (schematic, the CI run's netlists, decks run by hand with
signoff's start-up lines; 20 mV behind 1 Ohm, up at 60 ns and down at 180 ns, 25 ps step, about
a minute a corner). The ring reached 81% of its change 10 ns after the step and peaked at 109%
at 30 ns at tt (75% and 105% at ss). With that response fitted into the model's oscillator the
overshoot became 21.7% at tt and 18.0% at ss, which leaves the gap.

## The loop record asks for a gain that arrives late

Over the first five cycles the transistor's cycle-mean VCTRL stays within 2 mV of the model's at
every corner while both rise by about 30 mV, so the pump and filter agree. After that the
transistor FB stays late: by 47 ps at cycle 10 at tt and by 144 ps at cycle 20 at ss. We fitted
a ring term to the transistor records, as a check on the form and not as a measurement. In it
the ring follows VCTRL through a lag, and a share of its gain arrives through a second, slower
lag. It closes the gap:

| corner | lag | late share | its time constant | overshoot, model | difference | settling difference |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 7.3 ns | 18% | 251 ns | 28.5% | 1.0% | 3.6% |
| ss_125C_1v71 | 0 | 34% | 423 ns | 28.5% | 1.2% | 2.6% |
| ff_n40C_1v89 | 10.7 ns | 18% | 871 ns | 32.7% | 3.2% | 3.8% |

## Cause: sq_ldo's VREG sags under the ring's extra current

We drove the ring in the loop's own deck (schematic, run by hand in the same way) with the PFD
off and VCTRL forced through 1 Ohm to the CI record's VCTRL (tt and ss, 700 ns), and ran the
same deck with VCTRL held at its preset. As VCTRL rose by about 45 mV, the ring drew more
current and VREG fell below the held run by 1.1 mV at tt (at 120 ns) and 1.2 mV at ss (at 160
ns). When VCTRL came back, VREG went 0.4 to 0.5 mV above the held run, and at 670 ns it was
still 0.2 mV (tt) and 0.5 mV (ss) above. With VREG forced through 0.1 Ohm and stepped by 5 mV in
the same deck, the ring moved by 0.78 GHz/V at tt and 0.92 GHz/V at ss, so the sag takes away
about 13% of what VCTRL adds at tt and a quarter at ss, near the late shares above. With the PFD
and MASH running and VCTRL forced the same way (ss), the ring ran within 0.34 MHz of the run
with the PFD off in every 20 ns window, with no trend, so the detector and dividers play no
part.

The curve that the model uses includes only the regulator's settled response, because each osc
bench level starts with VREG preset at its running load. As a check we added the forced run's
VREG difference, times the ring's measured VREG gain, to the model's frequency cycle by cycle
(continued past 700 ns with a 300 ns decay). The model then overshot by 27.3% at tt and 27.3% at
ss, 5.0% and 5.6% from the transistors, and settled 10.0% and 4.9% from them.

## Other suspects

- The comparison is very sensitive to the start's frequency error. Each 100 kHz moves the
  model's overshoot by 1.5 to 2 points. The VCTRL offsets of the CI runs (-3.5, -4.6 and
  -2.4 mV) are -0.51, -0.39 and -0.58 MHz on the curve, and the loop's deck with the PFD off
  ran 0.54 MHz (tt) and 0.43 to 0.48 MHz (ss) below target after its start, so the offsets are
  real.
- The ring starts 1.5 to 2.5 MHz fast for its first 20 ns and VREG settles within about 200 ns,
  which moves the phase by about 15 ps.
- At ss band 0 is not flat at the lock point. The osc bench measured 80 to 82 MHz/V there at the
  loop's 25 ps step, against 84 MHz/V in the model, and a gain 20% lower changes the model's
  overshoot by less than a point. The 49.7 mV of vctrl_agree comes from the osc bench's
  16.7 ps step, at which band 0 runs 3.7 MHz (0.4%) faster than at 25 ps at the same VCTRL.
- The MASH sequence of every record matches mash11 from its first compared edge.

## Fix: VREG as a state of the model

The ring's step over 300 ns cannot see a recovery of hundreds of ns, and an 860 ns step at a 50
ps step took 131 s at ss and still did not separate the sag from the regulator's own start
drift. The model now carries VREG's unsettled part as a state instead (the model document,
"Equations"). The loop bench measures it at its band and lock point with two short runs
(benches/regulator_step.py, called from measure_presets after the lock point is found):

- sq_bias, sq_ldo, sq_vco, sq_ckbuf and the osc bench's loads with VREG held through 0.1 Ohm
  and VCTRL through 1 Ohm, VREG stepped by 5 mV and then VCTRL by 20 mV (120 ns at 25 ps).
  It gives the ring's VREG gain, its current slope against VCTRL and its conductance to VREG,
  all from the current that the ring and sq_ckbuf draw from VREG.
- sq_bias and sq_ldo alone, with a source at VREG that draws the ring's running current and
  conductance and then steps by the current that 40 mV of VCTRL adds (2.5 us at 0.5 ns). VREG's
  change is fitted with a settled part and two lags.

We did not take the current slope from the osc bench's supply current, which includes
sq_ckbuf's own VDDCK current. In the CI records at tt that share rose by 0.06 mA/V against
0.23 mA/V from VDD, so it would have made the sag a quarter too large. The ring's conductance
to VREG (about 0.95 mA/V) lowers sq_ldo's peak by a tenth (135 to 122 Ohm at tt, 157 to 139
Ohm at ss in the same deck without it), so the load deck includes it.

We ran both decks by hand at each corner on the CI run's header and netlists (schematic,
written by the bench's own functions, signoff's start-up lines in a .spiceinit):

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| ring at the lock point | 936.9 MHz, 0.829 mA | 937.0 MHz, 0.780 mA | 937.0 MHz, 0.937 mA |
| ring against VREG | 0.780 GHz/V | 0.948 GHz/V | 0.616 GHz/V |
| ring against VCTRL | 147 MHz/V, 225 uA/V | 85 MHz/V, 160 uA/V | 218 MHz/V, 313 uA/V |
| ring's conductance to VREG | 0.92 mA/V | 0.97 mA/V | 0.96 mA/V |
| VREG per amp of load step: peak, at | 122 Ohm, 92 ns | 139 Ohm, 105 ns | 105 Ohm, 78 ns |
| settled | 2.6 Ohm | 3.4 Ohm | 2.2 Ohm |
| slow lag | 289 Ohm, 163 ns | 243 Ohm, 246 ns | 488 Ohm, 99 ns |
| fast lag | -291 Ohm, 53 ns | -246 Ohm, 51 ns | -490 Ohm, 57 ns |
| wall time of both runs | 55 s | 40 s | 48 s |

At the peak the sag takes back 15% of the gain that VCTRL adds at tt, 25% at ss and 9% at ff.
The VREG gains agree with the forced runs above (0.78 and 0.92 GHz/V). The tt run shared the
machine with a pytest run, and a first version with a 140 ns ring deck took 56, 77 and 86 s.

With these entries in the CI records' blocks.json, `benches/transistor_loop.py --recompare`
gives:

| corner | overshoot, transistors / model before / after | difference after | settling, transistors / model after | difference after |
|---|---|---|---|---|
| tt_27C_1v80 | 28.8 / 21.4 / 26.9% | 6.4% | 0.936 / 0.998 us | 6.7% |
| ss_125C_1v71 | 28.9 / 17.1 / 26.9% | 6.8% | 1.216 / 1.214 us | 0.2% |
| ff_n40C_1v89 | 33.8 / 27.9 / 31.2% | 7.5% | 0.850 / 0.841 us | 1.1% |

The loop bench with the new measurement has not been run in signoff. A record without the
entry (the model bench's, and older loop runs) runs the model as before.

## In CI with the rebalanced ring

CI of 79b6687 ran the regulator term inside the loop bench with the rebalanced sq_vco, whose
current rises 1.8 times as fast with VCTRL at tt. The overshoot difference was 35.4% at tt,
22.9% at ss_125C_1v71 and 1.9% at ff_n40C_1v89 (19.7, 20.4 and 26.9% on transistors against
12.7, 15.8 and 27.4% in the model). The settling difference, met everywhere before, rose to
110% at ss and 44.4% at ff: the model settles within 5% in 1.626 and 0.778 us against 0.773 and
0.539 us on transistors, with 2.0% at tt. The model's slow tail points at the regulator term's
recovery of hundreds of ns, which may be fitted too large for this ring. This is not resolved.
