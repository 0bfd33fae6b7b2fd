# Model bench ran past its time-out measuring every band in use

The first `signoff sim signoff/sinquad.toml model --corner tt_27C_1v80` was stopped by signoff
after 30 minutes, before it printed a figure. It measured the curve of every band in use at
five VCTRL points (nine bands, 37 points at about 30 s each with other simulations running
beside it), which took 18 minutes, and then began the noise sources of two bands at about
3.5 minutes each.

The bench now measures every band in use at VMID, as the search visits most of them anyway,
and a whole curve only for the two end bands in use and the middle one (12 points). The ring's
noise sources are measured once, at the lock point of the fractional channel near 9.2, and the
jitter at N0 = 10 reuses them. The second run at tt_27C_1v80 took 12.2 minutes in all. A later
run on the netlists of 22:01 UTC took 15.4 minutes: 2.8 for the pump, 5.1 for the search's
14 bands, 2.6 for the three curves and 4.8 for the model, of which the noise sources took
about 3.5.

Two runs on those netlists stalled in an oscillator point, where ngspice's source stepping
failed and the transient operating point that followed had not finished after 9 minutes (band
32 at VMID, tt_27C_1v80) and 5 minutes (band 8 at VMID, ss_125C_1v71). Both runs were stopped.
The tt point alone, at 0.8575 V instead of 0.857493 V, then took 32 s. Nothing in the bench
bounds an ngspice run, so signoff's 30-minute time-out is what stops such a run, and the
operating point of the oscillator deck needs a sturdier start.

The cost is in the bands that borrow a curve. A borrowed shape is scaled to the band's own VMID
frequency, so the band crosses over exactly where its donor does. On the first run's 37 points
the borrowed shapes moved a band's crossover by up to 8% from its own curve, and band 9, which
could not reach 5.3% below its VMID frequency on its own curve, could with its donor's.
