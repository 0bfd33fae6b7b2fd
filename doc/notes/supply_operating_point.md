# Supply bench started off the regulator's regulating state

The supply bench (benches/supply.py) holds VCTRL on the precharged filter and runs the ring,
sq_ckbuf and the extracted sq_qdiv for ten periods of a 10 MHz sine on VDD. Its first runs
failed in two ways, both at ss_125C_1v71 with band 3 at VCTRL 0.796 V.

## Drift read as jitter

The sine first started at its peak, so the operating point was solved 10 mV above the mean
supply. The bias filters of sq_ldo and sq_vco (about 1 to 2 us) then drifted back through
the whole window, and VREG fell by 0.45 mV/us. Through the ring's gain on VREG that is a
slow frequency ramp, and the straight-line fit of the edges took the parabola as jitter:
85.6 ps pp, of which the 10 MHz part was 10 to 11 ps. The sine now starts at zero phase, so
the operating point sits at the mean supply.

That left 39.1 ps, still with 11.4 to 11.9 ps at 10 MHz. A run of the same deck at a four
times coarser step, with the inner nodes recorded, showed VREF of sq_bias itself settling from
the operating point with a time constant of about 0.65 us (1241.36 mV at the start, 1241.14 mV
after 1 us), and VREG following it through the regulator's VREF filter at 0.2 mV/us. The
regulator's and the ring's own bias filters were steady within 0.1 mV. The bench now lets the
deck settle for 1.1 us before the ten sine periods it judges.

## Regulator off its state

With the extracted sq_qdiv in place of the schematic, the operating point converged without
gmin stepping to a state in which sq_ldo did not regulate. VREG started at 0.95 V and fell
through the run while the ring's bias current followed it down, and the phases ran at a
fifth of their frequency. The same deck with the schematic sq_qdiv started at 1.243 V and
stayed there. Forcing VREG by .ic moved the start but left the regulator settling towards
1.18 V. A .nodeset of VREG at the oscillator runs' lock-point VREG gives the regulating
state (1.241 V, steady over the first 150 ns in a deck run by hand).

We have not found which node of sq_ldo holds the other state, and the start-up bench of
sq_bias and sq_ldo (supply ramp, no operating point) is not affected. The osc and loop benches
start the same way without a .nodeset, and the loop bench at tt_27C_1v80 ran right with the
extracted sq_qdiv.

## Record end

The first run with 1.1 us of settling stopped on its own record: ngspice ended the record at
2.1 us, which the bench compared against a window end computed as 2.1000000000000002 us, and
refused the record as cut short. The deck now runs 1 ns past the window. The figures read from
that run's records were the same as the next run's in CI (21.8 ps).
