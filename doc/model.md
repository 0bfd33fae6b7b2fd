# Loop model

The loop model is a sampled loop with one sample a reference cycle (model/loop.py). Its
parameters are the blocks measured on transistors at one corner by the model bench
(benches/model.py), which saves them as blocks.json in its run folder. The lock-time run
(tb/lock_time.py, the RTL's sequencer, search and detector around the model) reads the same
record.

## Blocks

| parameter | measured by | at |
|---|---|---|
| pump_currents, i_up and i_dn by code | benches/pump.py, one side held on, at each code that the pump table uses | VCTRL at VMID |
| pump_table | the logic's reset table (code 1 for every quarter of the bank), unless the record holds its own | |
| reset_delay | benches/pump.py, overlap of UP and DN | VMID |
| r1, c1, c2 | .ac of sq_lf through the corner's header, fitted | 1 kHz to 1 GHz |
| vmid | operating point of sq_bias | |
| vmid_frequency | benches/oscillator.py, every band the search visits | VMID |
| curves | benches/oscillator.py, the two end bands in use and the middle one | 0.45, 0.65, VMID, 1.05 and 1.25 V |
| startup | sq_bias and sq_ldo from a discharged start, EN after a 1 us supply ramp | |
| regulator | benches/regulator_step.py, in the loop bench only | the loop's band and lock point |
| control_lag | the ring deck of benches/regulator_step.py, in the loop and model benches | the loop's band and lock point; in the model bench the band kept for N0 = 9.37 |

sq_cp carries 6 + code units, each half of IB_CP, so a code that was not measured is scaled from the
measured ones (in proportion from one code, on a straight line through two or more). The band
in use takes its code from the table by band[5:4], as sq_logic does when its search keeps the
band. A record saved before the pump had codes carries one i_up and i_dn, read as code 1
(note "Saved blocks records changed once the pump carried its code").

The 64 VMID frequencies are straight in log frequency between the measured bands. A band with
no curve of its own takes the shape of the nearest band that has one, scaled to its own VMID
frequency, so its gain is a fixed share of its frequency. A curve is a monotone cubic through
its points, continued with its end slopes outside them. In the loop bench the curve of the
band in use is its three bracket points; the search's trial at VMID joins them only from at
least 40 mV away, since a trial from another run, a few mV from a bracket point, bent the curve
(note "The search's VMID trial bent the model's curve").

The start-up run loads sq_ldo with 1.7 kOhm and 200 fF in place of the ring, because an
oscillating ring over 10 us would cost more than the whole bench. EN_BIAS and EN_LDO rise
together.
Start-up ends when VREG, VREF and VMID are all within 1% of their final values.

The regulator entry holds what the ring's frequency owes to VREG while sq_ldo recovers from a
change of the ring's current. Two runs give it:

- The ring deck runs sq_bias, sq_ldo, sq_vco, sq_ckbuf and the osc bench's loads at the lock
  point, with VREG held through 0.1 Ohm and VCTRL through 1 Ohm (25 ps step, 180 ns). VREG
  steps up by 5 mV at 56 ns and VCTRL by 20 mV at 82 ns. Over the last 16 ns before each step
  and before the end it reads the frequency and the current that the ring and sq_ckbuf draw
  from VREG. This gives the ring's VREG sensitivity S (the fractional change of frequency per
  volt), its conductance to VREG and its current slope G against VCTRL. The CK edges after the
  VCTRL step, fitted with a dead time and a first-order lag, give the control lag: the dead
  time plus the lag's time constant, the mean delay from VCTRL to the ring's frequency (note
  "sq_vco followed VCTRL 10 to 16 ns late").
- The load deck runs sq_bias and sq_ldo alone. A source at VREG draws the ring's running
  current with the ring's conductance, so sq_ldo starts at its running operating point, and
  steps up by G x 40 mV at 50 ns. The next 2.5 us of VREG are fitted with a settled part and
  two lags,

      dV(t) = -dI (R_dc + r_1 exp(-t / tau_1) + r_2 exp(-t / tau_2)),   r_2 = -(R_dc + r_1)

  and a misfit above 5% of the peak fails the bench.

G is taken from the ring deck's VREG probe and not from the osc bench's supply current,
because that current includes sq_ckbuf's own supply. In the CI records of 324d1b6 at tt the
osc bench's VDD current rose by 0.23 mA/V with VCTRL and sq_ckbuf's by another 0.06 mA/V. The
two runs take about a minute a corner (40 to 55 s on the CI netlists of 324d1b6).

## Equations

The phase error of cycle k is e = t_FB - t_REF, positive when FB is late. The first edge turns
its pump on, the second turns the other on, and both stay on for the reset delay t_r. The
charge of one comparison is

    Q = I_up (e + t_r) - I_dn t_r      for e >= 0
    Q = I_up t_r - I_dn (|e| + t_r)    for e < 0

as a current that is piecewise constant from the first edge on. The filter has VCTRL (v) and
the C1 node (v1) as its state:

    C2 dv/dt  = i - (v - v1) / R1
    C1 dv1/dt = (v - v1) / R1

In the total charge q = C1 v1 + C2 v and the voltage d = v - v1 across R1 the equations
decouple (dq/dt = i, dd/dt = i / C2 - d / tau, tau = R1 C1 C2 / (C1 + C2)), so each stretch of
constant current, and the rest of the period, is advanced exactly. The integral of v is carried
as a third state, and its mean over the cycle sets the oscillator's frequency f(band, v) for
that cycle. The pump cannot take VCTRL past the rails, so v is clipped to 0 and VDD. With HOLD,
v is VMID and v1 relaxes towards it through R1.

When the blocks hold a control lag tau_c, the ring follows u, VCTRL through sq_vco's
converter, in place of v:

    tau_c du/dt = v - u

Within a stretch of constant current v = A + B t + C exp(-t / tau), so u and its integral are
advanced exactly as well, and the mean of u over the cycle sets the frequency (and the
regulator's current below). The loop gain takes the factor 1 / (1 + s tau_c).

When the blocks hold a regulator entry, VREG's unsettled part moves the ring as well. The
ring's current i follows VCTRL (u with a control lag), and sq_ldo catches up with it through
the measured lags:

    i = G v
    tau_j ds_j/dt = i - s_j
    dVREG = -sum_j r_j (i - s_j)
    f = f(band, v) (1 + S dVREG)

The settled part R_dc is left out, because each osc bench level starts VREG at its running
load, so the curve already holds it. The lags start settled at a VCTRL preset (s_j = G v). Over
a cycle i is held at G times the cycle's mean v, so each s_j is advanced exactly and dVREG is
its mean over the cycle. A record without the entry (blocks.json of the model bench and of
runs before it) gives f = f(band, v).

The oscillator's phase is counted in cycles at each REF edge. FB edge k + 1 comes N_k cycles
after FB edge k, with N_k = 8 + p from the MASH 1-1 (model/mash.py, or the RTL for the
spread), and each word is used one FB cycle after it is loaded, as in sq_fbdiv. An FB edge is
placed with the frequency of the cycle before it, and the charge of its comparison is given
at the start of the cycle that begins at its REF edge.

For small errors this is the impulse-invariant image of the continuous loop. A pytest case
holds the sampled loop's phase-step response to the z-domain loop from the control package
within 1% of the step.

## Loop gain

The crossover and phase margin are those of

    L(s) = (Icp / 2 pi) Z(s) (2 pi K_vco / (s (1 + s tau_c))) (1 / N) (1 - exp(-sT)) / (sT)
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s tau))

with Icp the mean of I_up and I_dn at the band's pump code, K_vco the slope of the curve at the
band and VCTRL, tau_c the control lag (none in a record without it), N the band's frequency
there times the reference period T, and the sample-and-hold of one reference period. The
hold costs 180 fc T degrees (about 3 deg at 1.5 MHz). The sampled loop itself delivers its
charge in a pulse at the start of each cycle, so its own z-domain margin is about that much
higher, and the figure printed is the conservative one.

A band is judged at VMID and where it runs 5.3% below and above its VMID frequency. A point
outside VCTRL 0.45 to 1.25 V is reported as out of reach, with no figure.

## Phase-step response

The phase-step run starts at the lock point of the band the search keeps for N0 (the VCTRL at
which that band gives N0 x 100 MHz), with the C1 node at the same voltage, plus an optional
VCTRL offset (a frequency step), and with FB a given time late at the first compared edge.
The divider follows mash11(N0) from its first entry.

The record is treated as benches/loop_measure.py treats the transistor record. Each error has
the divider's accumulated error taken out, its mean over the record kept, and the result is
averaged over 16 cycles. Times are the ends of the 16-cycle windows, measured from the first
compared REF edge.

Overshoot and settling are defined on such a record:

- The final value is the mean of the last quarter of the record.
- The peak deviation is the sample farthest from the final value.
- Overshoot is the largest excursion past the final value, on the far side from the peak and
  after it, in percent of the peak deviation.
- Settling time is the time after which the record stays within 5% of the peak deviation from
  the final value, interpolated between samples. A record that is outside that band anywhere
  in its last quarter has not settled, and the function raises instead of returning a time.

The record must therefore be long enough for its last quarter to be settled. The functions
are phase_step(blocks, band, n0, phase_error, vctrl_offset, cycles), overshoot(times, errors)
and settling(times, errors, band) in model/loop.py, with band = 0.05 (SETTLE_BAND). The bench
prints them for a 1 ns step at N0 = 9.37, the transistor loop's channel, over 400 cycles.

## Agreement with the transistor loop

The loop bench compares this step with its settling run's, started from the same phase
error, VCTRL offset and MASH entry (benches/transistor_loop.py, comparison()). The settling run
has the detector, pump, filter, bias and regulator on transistors and the oscillator and
dividers behavioural, fitted to the same measurements as the model (benches/settling.py); the
ring, clock buffer and divider are on transistors only in the bench's ten-cycle check run.
`make loop-whole` runs the whole loop on transistors in place of the two runs, outside CI, and
compares the model with it in the same way. The comparison
can be repeated on a finished run's folder, which needs its blocks.json, loop.dat and
command.log, with the model as it stands:

    python3 benches/transistor_loop.py --recompare FOLDER

It measures nothing. Its figures match the run's own to the precision of the presets printed
in command.log, to within 0.01 points on the CI runs of 324d1b6.

The overshoot depends strongly on the frequency error at the start. On those runs each
100 kHz of start error moved the model's overshoot by 1.5 to 2 points, so the VCTRL offset
must be passed exactly.

The regulator's sag makes the transistor loop overshoot more than a model without it. We ran
the two regulator runs by hand on the CI netlists and headers of 324d1b6 (schematic, decks
written by benches/regulator_step.py, signoff's start-up lines in a .spiceinit) and repeated
the comparison on the CI records with and without the entry:

| corner | overshoot, transistors | model without, with the regulator | settling, transistors | model without, with |
|---|---|---|---|---|
| tt_27C_1v80 | 28.8% | 21.4%, 26.9% | 0.936 us | 1.101, 0.998 us |
| ss_125C_1v71 | 28.9% | 17.1%, 26.9% | 1.216 us | 1.255, 1.214 us |
| ff_n40C_1v89 | 33.8% | 27.9%, 31.2% | 0.850 us | 0.885, 0.841 us |

With the entry the overshoot differs by 6.4, 6.8 and 7.5% and the settling by 6.7, 0.2 and
1.1% (note "Loop agreement: the regulator's sag, not a fast ring gain").

With the rebalanced sq_vco (CI of 79b6687) the model missed the whole transistor loop again, by
35.4, 22.9 and 1.9% in overshoot and 2.0, 110 and 44.4% in settling. Two causes were found: the
search's VMID trial bent the curve of the band in use at ss and ff, and the ring follows VCTRL
10 to 16 ns late. With both in the model the same records give 12.0, 15.6 and 8.7% in
overshoot and 1.0, 1.7 and 0.5% in settling (notes "The search's VMID trial bent the model's
curve" and "sq_vco followed VCTRL 10 to 16 ns late").

## Spread

The divider words come from the RTL: rtl/sq_tri.sv and rtl/sq_mash11.sv run in Icarus with
the spread requested 64 FB cycles after reset, once sq_tri has formed its step, and p is
recorded from that cycle on. The loop starts in lock at N0 and runs four triangles.

- spread_pct is the peak-to-peak fall of the oscillator's frequency, averaged over 100
  reference cycles (1 us), after the first triangle, in percent of N0 x 100 MHz. The average
  takes a slope times 25 cycles off each corner of the triangle, 0.016 points in all, and
  leaves about as much of the MASH's own wander.
- peak_drop_db is the peak of the spread spectrum below the unspread one. The spectrum is what
  a swept analyser with a 100 kHz (-3 dB) Gaussian filter sees, averaged while its filter's
  centre moves over two whole triangles. The unspread run has the same MASH at N0.
- VCTRL must stay inside 0.45 to 1.25 V, judged on its 100-cycle mean.

## Channels under the modulator's pattern

The noise model treats the MASH error as a spectrum through a linear pump. At tt_27C_1v80 the
model bench also checks that with a time-domain loop over every channel (model/channels.py),
one sample a reference cycle, all channels side by side:

- Each comparison's charge is taken from the pump's charge curve at the FB edge's error and
  steps VCTRL by Q/C2 at the REF edge. sq_lf and sq_vco's control lag then advance exactly over
  the rest of the period, as in the sampled loop.
- The ring runs at its tangent K_vco about the channel's lock point in the band the search
  keeps, and the divider follows the bit-exact MASH 1-1 of model/mash.py.
- Channels are 9.2 to 10.4 in steps of 0.01, with 0.0005, 0.001, 0.002 and 0.005 either side
  of every integer, every sixteenth and the thirds, 304 in all. Each runs 65536 cycles and
  drops its first 4000. The modulator starts from sq_mash11's start state.
- The charge curve is measured under the pattern itself: sq_pfd and sq_cp on transistors, VCTRL
  held through 10 Ohm, FB edges from the sampled loop at N0 = 9.37 with the MASH (300 cycles in
  CI, 2000 by `make pattern`), each cycle's charge binned into 16 bins of equal count
  (benches/pump_pattern.py).

The oscillator's time error at each REF edge gives the MASH share of the jitter (Hann window,
10 kHz to 50 MHz) and the largest spectral line (five-term flat-top window) as one sideband at
the carrier. The model has no source but the modulator, so every line is a fractional spur.
The jitter row takes the worst channel, its MASH share from this loop and the other sources
from the noise model in that channel's band. The same loop with the curve's straight line tells
the pump's part from the modulator's.

## Printed figures

| name | meaning |
|---|---|
| vmid_v, i_up_ua_codeC, i_dn_ua_codeC, reset_delay_ps, r1_kohm, c1_pf, c2_pf, startup_us, control_lag_ns, bands_measured_at_vmid | measured blocks, the pump at each code C measured |
| crossover_mhz_bB_P, phase_margin_deg_bB_P | band B at P = vmid, low or high (5.3% below or above its VMID frequency) |
| crossover_mhz_min, crossover_mhz_max, phase_margin_deg_min | over every band and point printed |
| crossover_min_band, crossover_min_point_pct, crossover_min_code, and the same for crossover_max and phase_margin_min | where each of those occurs: the band, the point (-5.3, 0 or 5.3% from its VMID frequency) and the band's pump code |
| step_band, step_code, step_lock_vctrl_v, step_overshoot_pct, step_settle_us | phase step at N0 = 9.37, in the band the search keeps with its pump code |
| spread_pct_9v2, spread_pct_10v4, peak_drop_db_9v2, peak_drop_db_10v4 | spread at each channel |
| spread_pct, peak_drop_db | the worst channel (spread nearest a limit, least drop), only when both ran |
| spread_vctrl_min_v_*, spread_vctrl_max_v_*, spread_vctrl_inside | VCTRL during the spread |
| lock_us, lock_worst_n0, lock_worst_band | worst lock time of ten targets, five across a 3% step at each end |
| jitter_SOURCE_ps_rms_9v21, _10 | tt only, the noise model at N0 = 9.21 and 10.0 by source |
| pattern_slope_ua, pattern_nonlinearity_pct, pattern_residual_in_band_fs_rms | tt only, the pump's charge under the pattern: slope, largest departure from its line in percent of full charge, the departure's rms up to 1.5 MHz over the slope |
| jitter_worst_ps_rms, jitter_worst_n0, jitter_worst_mash_ps_rms | tt only, the worst channel of the time-domain loop |
| frac_spur_dbc, frac_spur_n0, frac_spur_offset_khz | tt only, the largest fractional spur over the channels |
| frac_spur_straight_dbc, mash_worst_straight_ps_rms, mash_worst_ps_rms | tt only, the same loop with the curve's straight line, and the MASH shares |
| jitter_ps_rms | tt only, the larger of the worst channel and the noise model at N0 = 9.21 and 10.0 |
| minutes_STAGE, bench_minutes | wall-clock time |

A figure that cannot be formed (a target out of reach, a target that never locks) is left out
with a note line that says why, so its row fails. A simulation that fails makes the bench exit
non-zero.

## Results

Every figure below is from the model with blocks measured on the schematic (with wire-load
estimates), by the model bench in CI of fe5736a (`signoff run`, a fresh clone, 8 cores). Each
corner runs at its own temperature (27, 125 and -40 C).

Measured blocks:

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| VMID | 0.857 V | 0.815 V | 0.900 V |
| I_up, I_dn at VMID, code 1 | 59.30, 59.28 uA | 66.13, 66.05 uA | 54.80, 54.84 uA |
| PFD reset delay | 411 ps | 554 ps | 306 ps |
| R1, C1, C2 | 5.16 kOhm, 86.8 pF, 3.73 pF | 6.17 kOhm, 97.1 pF, 4.18 pF | 4.32 kOhm, 77.1 pF, 3.31 pF |
| start-up of sq_bias and sq_ldo | 4.58 us | 5.33 us | 3.94 us |
| control lag of the ring | 5.12 ns | 6.82 ns | 3.99 ns |
| bands in use for 0.92 to 1.04 GHz | 16 to 28 | 0 to 6 | 46 to 63 |
| bands measured at VMID | 16 | 10 | 22 |

The reset table sets code 1 for every band, so only code 1 was measured. At 27 C the codes give
about 51, 59, 67 and 76 uA at tt (note "Pump current from VT ln 8 over R1's own resistor, with a
2-bit code", scaled to the final R40).

Model figures:

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| crossover, bands in use at VMID and 5.3% either side | 1.29 to 1.69 MHz | 1.41 to 1.72 MHz | 1.24 to 1.75 MHz |
| least crossover at | band 23, 5.3% above | band 1, 5.3% above | band 54, 5.3% above |
| greatest crossover at | band 25, 5.3% below | band 5, 5.3% below | band 52, 5.3% below |
| phase margin, least and greatest | 60.9, 61.4 deg | 58.9, 61.0 deg | 58.8, 60.5 deg |
| least phase margin at | band 20, 5.3% below | band 5, 5.3% below | band 57, 5.3% above |
| phase step, N0 = 9.37, 1 ns: band, code, lock VCTRL | 27, 1, 0.868 V | 5, 1, 0.831 V | 60, 1, 0.893 V |
| overshoot, 5% settling | 28.6%, 1.11 us | 24.3%, 1.19 us | 34.9%, 0.93 us |
| spread_pct at N0 = 9.2 and 10.4 | 0.495%, 0.494% | 0.495%, 0.493% | 0.497%, 0.495% |
| peak_drop_db at N0 = 9.2 and 10.4 | 14.3 dB, 14.7 dB | 14.3 dB, 14.7 dB | 14.3 dB, 14.7 dB |
| lock_us, worst of the targets | 22.6 us (N0 = 9.48, band 25) | 22.5 us (N0 = 9.41, band 5) | 22.6 us (N0 = 10.4, band 47) |
| jitter_ps_rms, N0 = 9.21 and 10.0 | 22.8 ps, 16.9 ps | tt only | tt only |

Every band in use was judged at its three points, with none out of reach, and every one used
code 1. The spur bench, which measures the pump and the curve of every band in use at both
temperature ends, gives 1.21 to 1.84 MHz and at least 58.9 deg over the corners in the same run
(doc/datasheet.md). With the same pump, filter and lag within 0.5%, the two differ in the
curves only: the model bench measures three bands in use and scales the rest. At ff_n40C_1v89,
where 18 bands are in use, its least crossover is 0.18 MHz below the spur bench's at the same
temperature.

At tt the jitter at N0 = 9.21 splits into 14.6 ps from the MASH, 13.5 ps from the regulator,
11.0 ps from the ring's bias, 1.9 ps from the ring itself, 0.8 ps from the pump and 0.5 ps from
R1 (model/noise.py, an estimate from .noise and the ring's impulse sensitivity). At N0 = 10.0
the MASH term is 0 and the total 16.9 ps. The jitter at N0 = 10 uses the ring's noise measured
in band 28, the band of N0 = 9.21, to keep the bench inside its time.

The tt run took 7.2 minutes beside the other benches: 0.4 for the pump, 1.9 for the search,
1.4 for the curves, 0.5 for the ring's control lag and 2.9 for the model, of which the noise
sources take most.

The loop bench's settling run against the model's step from the same start, with the
regulator's entry, differs by 0.04, 0.80 and 0.73% in overshoot and 3.58, 2.49 and 1.68% in
settling at tt, ss and ff (36.0, 31.0 and 42.4% overshoot on transistors). The whole loop on
transistors at tt, run outside CI on fe5736a, gives 12.93% against the model's 12.52% and
0.890 us against 0.889 us (doc/loop_whole.md).

## Running it

`signoff sim signoff/sinquad.toml model --corner CORNER` measures the blocks and runs the
model. `python3 benches/model.py --blocks FILE` in a folder set up the same way runs the model
on a saved blocks.json and measures nothing.
