# osc bench took 9 to 20 minutes against 6

The first osc bench solved an operating point and ran about 22 ns of transient for every
(band, VCTRL) point, with 300 MOSFETs of ring, regulator and bias at 17 ps steps. A point cost
about 3 s of operating point (direct Newton and dynamic gmin stepping failed on every point,
and true gmin or source stepping took 2000 to 6000 iterations) and 13 s of transient. It asked
for every band in 0.91 to 1.04 GHz, with one beyond each end, at five VCTRL levels, so a run
took 46 to 100 points and 9 to 19 minutes. At ss_125C_1v71 and 125 C one operating point fell
through to ngspice's transient operating point, which was still running after 12 minutes.

## What was changed

- benches/oscillator.py runs one transient for each VCTRL level and steps the band code
  through its kit buffers inside it, in code order. The operating point and the regulator
  preset are solved once a level instead of once a point.
- Each band is read over 4 cycles, because the quadrature divider's load repeats every 4
  cycles. Its window is sized from a frequency the caller expects the band to stay above
  (option expected), not from the slowest band of the run.
- The first band of a level waits 12 ns after the operating point, and a step waits 2 ns plus
  0.25 ns for every fF of band plate it turns off (see "Oscillator readings taken before the
  off band plates settled").
- Every band gets VCTRL 0.45 V, VMID and 1.25 V, which set reach, overlap and the hold
  figure. Only the fastest, middle and slowest band in use also get 0.65 V and 1.05 V, and
  only those three print gain figures.
- `optran 1 1 1 0 1n 0` in every deck turns off the transient operating point, so an operating
  point that gmin and source stepping cannot find ends the run with ngspice's error instead of
  running on. The limit is the iteration counts of the stepping, not a time.

## Operating point at every corner

We solved the transient operating point of the whole measurement deck at bands 0, 31, 32 and
63 and VCTRL 0.45, 0.85 and 1.25 V, at the three corners and both temperature ends (72 points,
schematic, scratch decks made by benches/oscillator.py). Every point converged without the
transient fallback. At ss_125C_1v71 and 125 C two points needed source stepping (5900 and 6600
iterations), five true gmin stepping and five dynamic gmin stepping. Everywhere else dynamic
gmin stepping converged in 300 to 1740 iterations, and two points at ss_125C_1v71 and -40 C
converged directly. Both osc runs at ss_125C_1v71 then ran clean.

## Runs

Every figure is from the schematic, through `signoff sim signoff/sinquad.toml osc --corner
CORNER`, which runs both temperature ends at once, one ngspice process each. Minutes are the
bench's own wall time on a shared 8-core machine. A run solves 15 operating points (VMID,
three for the seeds, seven for the curves, four for the other temperature end).

| run | points | minutes | f_low_ghz | f_high_ghz | overlap_pct | temp_hold_margin_pct | VREG (V) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 at -40 C | 58 | 6.24 | 0.8244 | 1.1246 | 13.61 | -1.69 | 1.2787 |
| tt_27C_1v80 at 125 C | 68 | 6.88 | 0.8711 | 1.0881 | 5.61 | 1.75 | 1.2777 |
| ss_125C_1v71 at -40 C | 25 | 3.62 | 0.8350 | 1.0137 | 11.39 | -7.75 | 1.2536 |
| ss_125C_1v71 at 125 C | 18 | 3.35 | 0.8755 | 0.9578 | 5.29 | -2.26 | 1.2420 |

One oscillator.measure() call of 3 points (bands 10 and 16 at 0.85 V, band 16 at 1.25 V,
tt_27C_1v80, 27 C) took 42 s against 89 s before.

## Time-out after the 40 ns wait

Once every reading waited 40 ns after its operating point, a CI run of bfd992a stopped the osc
run at ff_n40C_1v89 and 125 C at the bench's 20 minutes, and the run at -40 C finished in 19.9
minutes, with the main job running beside CI. The limit is now 30 minutes. In the next CI run
(79b6687) the ff runs took 17.8 and 18.7 minutes.
