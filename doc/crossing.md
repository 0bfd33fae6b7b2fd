# Crossing runs

The sign-off corners move process, supply, temperature and the passives together. The
crossings below pull them apart on the osc, spur and model benches, outside CI, to find where a
block stops working between the corners.

| crossing | process | VDD | temperature | res, cap |
|---|---|---|---|---|
| ss_n40C_1v71 | ss | 1.71 V | -40 C | high, as at ss_125C_1v71 |
| ff_125C_1v71 | ff | 1.71 V | 125 C | low, as at ff_n40C_1v89 |
| ff_n40C_1v89_rc_high | ff | 1.89 V | -40 C | high |
| ss_125C_1v71_rc_low | ss | 1.71 V | 125 C | low |

## Runs

`make -j2 crossing` (mk/crossing.mk) runs the twelve, two at a time with one ngspice each, and
`make crossing-NAME` runs the three of one crossing. Each bench is run directly, as signoff
runs a command bench, with the SIGNOFF_ variables set by the target:

- the header is written by `benches/corner.py NAME TEMP --process P --vdd V --res R --cap C`,
- the netlist file includes build/CELL.spice for the cells that the bench lists in
  signoff/sinquad.toml,
- ngspice gets the start-up lines that signoff gives its own runs, so the decks are read the
  same way as at the locked corners,
- SIGNOFF_SEED is 1, although none of the three benches reads it.

Each run has its own folder, build/crossing/NAME/BENCH, with the bench's stdout, stderr and a
result line (passed or failed, minutes, and the reason for a failure). A run that fails does
not stop the others, and the target exits non-zero at the end if any run failed. A run is
stopped after its bench's minutes in the sign-off configuration (30, 20 and 30), as signoff
would stop it. On the present ring the longest runs took 16.6 minutes (osc) and 18.9 minutes
(model), both at ff_n40C_1v89_rc_high.

## On the present ring

Every figure in this section is from the schematic with wire-load estimates, on the netlists of
revision 8cd19e1 (sq_vco with its converter mirror at half length) with benches/model.py as
in the revision that follows it, which retries a failed curve run with slower windows (see
Failures). The model figures are from the model with its blocks measured on that schematic.
They come from `make -j4 crossing` from 11:53 to 12:21 UTC in a working copy, beside other
simulations, and from the model run at ff_n40C_1v89_rc_high repeated by its own target (12:21
to 12:40 UTC) after the fix. The minutes are those runs' wall-clock time per bench.

ss_n40C_1v71 is the -40 C end of the locked corner ss_125C_1v71 (the same process, supply and
passives), so its osc figures equal that corner's at -40 C.

### Oscillator

| figure | limit (row) | ss_n40C_1v71 | ff_125C_1v71 | ff_n40C_1v89_rc_high | ss_125C_1v71_rc_low |
|---|---|---|---|---|---|
| f_low_ghz | at most 0.91 (osc_low) | 0.777 | 0.851 | 0.712 | 0.863 |
| f_high_ghz | at least 1.04 (osc_high) | 1.125 | 1.101 | 1.198 | 1.100 |
| overlap_pct | at least 1.0 (osc_overlap) | 27.1 (bands 1, 2) | 9.83 (bands 31, 32) | 40.6 (bands 9, 10) | 8.50 (bands 15, 16) |
| temp_hold_margin_pct | at least 0 (temperature_hold) | 1.42 (1.040 GHz, band 0) | 11.1 (1.035 GHz, band 21) | 4.03 (1.030 GHz, band 11) | 6.67 (1.040 GHz, band 7) |
| VREG (vreg_v) | about 1.3 V in the plan, no row | 1.257 V | 1.283 V | 1.278 V | 1.298 V |
| minutes | | 4.9 | 9.8 | 16.6 | 9.6 |

### Reference spur

| figure | limit (row) | ss_n40C_1v71 | ff_125C_1v71 | ff_n40C_1v89_rc_high | ss_125C_1v71_rc_low |
|---|---|---|---|---|---|
| ref_spur_dbc | at most -32 (ref_spur) | -71.4 | -69.2 | -69.8 | -67.8 |
| band, K_vco | | 3, 362 MHz/V | 32, 139 MHz/V | 16, 411 MHz/V | 17, 119 MHz/V |
| VCTRL ripple at 100 MHz | | 0.149 mV | 0.501 mV | 0.157 mV | 0.687 mV |
| minutes | | 3.9 | 5.1 | 4.9 | 5.3 |

### Model

| figure | limit (row) | ss_n40C_1v71 | ff_125C_1v71 | ff_n40C_1v89_rc_high | ss_125C_1v71_rc_low |
|---|---|---|---|---|---|
| bands in use | | 0 to 4 | 21 to 33 | 10 to 17 | 7 to 19 |
| lock_us | at most 40 (lock_time) | 22.5 | 22.5 | 22.5 | 22.5 |
| spread_pct | 0.45 to 0.55 (spread) | 0.494 | 0.493 | 0.494 | 0.493 |
| peak_drop_db | at least 12 (spread_peak_stretch, stretch) | 14.3 | 14.3 | 14.3 | 14.3 |
| control lag | | 2.9 ns | 5.1 ns | 5.0 ns | 4.9 ns |
| crossover, least and greatest | 0.9 to 2.2 MHz in the plan, no row | 2.23, 2.44 MHz | 1.11, 2.57 MHz | 2.09, 2.63 MHz | 1.59, 1.66 MHz |
| phase margin, least and greatest | at least 50 deg in the plan, no row | 44.5, 46.8 deg | 48.0, 55.1 deg | 40.1, 46.5 deg | 54.4, 54.7 deg |
| minutes | | 8.5 | 9.7 | 18.9 | 9.6 |

At the hot crossings most bands in use do not reach 5.3% above or below their VMID frequency
inside VCTRL 0.45 to 1.25 V, and the bench says so in a note line for each; the loop gain is
judged where they do.

### Rows met and missed

Every row that these runs judge is met at all four crossings: osc_low, osc_high, osc_overlap,
temperature_hold, ref_spur, lock_time and spread. The plan's loop gain window is not: the
crossover reaches 2.63 MHz and the phase margin falls to 40.1 deg at ff_n40C_1v89_rc_high, and
to 44.5 deg at ss_n40C_1v71, where the cold ring's gain is highest. This is the gain spread of
vco_gain_window in signoff/pending, wider here than at the locked corners.

### Failures

**Model bench at ff_n40C_1v89_rc_high.** The first run stopped after 7.5 minutes with "band 17
at VCTRL 0.45 V: 4 rising CK edges after 66.9333 ns, 5 needed". The bench measures the curves
of the bands in use with windows sized for 0.75 GHz (CURVE_SLOWEST), and band 17 runs below that
at the bottom of its control range with ff devices at -40 C and high passives. benches/model.py
now measures a curve run that fails once more with the search's windows for 0.4 GHz, as it
already did for a search round. A run that succeeds is measured as before. The repeated run
passed in 18.9 minutes, of which 10.1 minutes were curves.

**Osc bench at ss_125C_1v71_rc_low, on the ring before its rebalance.** It failed there (see
below) because sq_ckbuf passed only every third ring cycle for the first 27 ns and the bench
read from 12 ns. The bench now reads 40 ns after each operating point, and the run passed. Its
records at -40 C (band 7, the first band of each level, VCTRL 0.45 and 1.25 V) show one CK period
of 2.7 to 3.3 ns in the first 10 ns, then steady periods from 10 ns on (1.02 to 1.03 ns at
0.45 V, 0.81 to 0.85 ns at 1.25 V), so it has left signoff/pending.
Band 2, which started slowly before, is no longer among the bands in use there and was not run.

## On the ring before its rebalance

Every figure below is from the schematic with wire-load estimates, on the netlists in build/ of
23:34 UTC (xschem sources of revision 2b898a6, which 0333f0d left unchanged). The model figures
are from the model with its blocks measured on that schematic. They come from `make -j2
crossing` from 00:36 to 01:10 UTC, beside a sign-off run of the loop bench, and the minutes are
that run's wall-clock time per bench. An earlier `make -j2 crossing` (23:57 to 00:24 UTC) found
the model bench fault described under Failures. Every run that passed there printed the same
figures as here, and so did the two model runs repeated by their own targets after the fix.

sq_vco and IB_VCO have been rebalanced since (note "sq_vco ring barely starved at the slow
corner"), and the runs on the present ring are in the section above.

Each crossing runs a bench once, at its own temperature. The osc bench takes the bands it keeps
to the other end of the range itself for temperature_hold.

### Oscillator

| figure | limit (row) | ss_n40C_1v71 | ff_125C_1v71 | ff_n40C_1v89_rc_high | ss_125C_1v71_rc_low |
|---|---|---|---|---|---|
| f_low_ghz | at most 0.91 (osc_low) | 0.835 | 0.881 | 0.800 | failed, no figure |
| f_high_ghz | at least 1.04 (osc_high) | 1.014, missed | 1.088 | 1.131 | failed, no figure |
| overlap_pct | at least 1.0 (osc_overlap) | 11.4 (bands 0, 1) | 5.82 (bands 11, 12) | 17.9 (bands 3, 4) | failed, no figure |
| temp_hold_margin_pct | at least 0 (temperature_hold) | -7.75, missed (1.040 GHz, band 0) | 1.32 (1.035 GHz, band 12) | -0.11, missed (1.035 GHz, band 4) | failed, no figure |
| VREG (vreg_v) | about 1.3 V in the plan, no row | 1.254 V | 1.282 V | 1.272 V | failed, no figure |
| minutes | | 3.5 | 9.0 | 6.7 | 7.8, failed |

### Reference spur

| figure | limit (row) | ss_n40C_1v71 | ff_125C_1v71 | ff_n40C_1v89_rc_high | ss_125C_1v71_rc_low |
|---|---|---|---|---|---|
| ref_spur_dbc | at most -32 (ref_spur) | -76.3 | -73.3 | -74.5 | -72.4 |
| band, K_vco | | 1, 206 MHz/V | 22, 88.6 MHz/V | 9, 241 MHz/V | 11, 72.9 MHz/V |
| VCTRL ripple at 100 MHz | | 0.148 mV | 0.490 mV | 0.157 mV | 0.659 mV |
| minutes | | 2.8 | 2.5 | 2.6 | 3.1 |

### Model

The crossover and phase margin are over every band in use and every point the bench could
judge. The bench prints the least phase margin, and the greatest is taken from its figures for
each band and point. Jitter is printed at tt_27C_1v80 alone, so none of these runs has it.

| figure | limit (row) | ss_n40C_1v71 | ff_125C_1v71 | ff_n40C_1v89_rc_high | ss_125C_1v71_rc_low |
|---|---|---|---|---|---|
| bands in use | | 0 and 1 | 12 to 24 | 4 to 10 | 2 to 13 |
| lock_us | at most 40 (lock_time) | none, missed: cal_fail at N0 = 10.17 and up | 22.5 | 22.5 | 22.5 |
| spread_pct | 0.45 to 0.55 (spread) | none, missed: 0.497 at N0 = 9.2, no lock point at 10.4 | 0.493 | 0.493 | 0.493 |
| peak_drop_db | at least 12 (spread_peak_stretch, stretch) | none: 14.3 at N0 = 9.2 | 14.3 | 14.3 | 14.3 |
| crossover, least and greatest | 0.9 to 2.2 MHz in the plan, no row | 0.567, 1.388 MHz | 1.159, 1.190 MHz (VMID only) | 1.288, 1.675 MHz | 1.031, 1.054 MHz (VMID only) |
| phase margin, least and greatest | at least 50 deg in the plan, no row | 55.1, 58.2 deg | 57.2, 57.3 deg | 54.2, 57.3 deg | 56.3, 56.5 deg |
| minutes | | 5.0 | 5.9 | 6.7 | 7.9 |

At both hot crossings every band in use tunes only about 3.4 to 3.8% either side of its VMID
frequency over VCTRL 0.45 to 1.25 V (osc bench, ff_125C_1v71), so no band reaches the 5.3%
points and the loop gain is judged at VMID alone. The bench says so in a note line for each
band.

### Rows met and missed

- ss_n40C_1v71 misses osc_high, temperature_hold, lock_time and spread, and meets osc_low,
  osc_overlap and ref_spur. Band 0, the fastest, tops out at 1.014 GHz at VCTRL 1.25 V, so the
  search raises cal_fail for the four targets from 10.17 to 10.40 and N0 = 10.4 has no lock
  point. This is the reach problem of doc/notes/model_band_reach.md, here at the cold end. Both
  bands lose gain near the top of their curves, which puts the crossover 5.3% above their VMID
  frequencies at 0.567 MHz (band 1) and 0.648 MHz (band 0), under the plan's 0.9 MHz.
- ff_125C_1v71 meets every row that its runs judge.
- ff_n40C_1v89_rc_high misses temperature_hold by 0.11%. Band 4, which the search keeps for
  1.035 GHz at -40 C, does not reach it at 125 C inside VCTRL 0.45 to 1.25 V. Every other row
  is met.
- ss_125C_1v71_rc_low meets ref_spur, lock_time and spread. Its osc run failed, so osc_low,
  osc_high, osc_overlap and temperature_hold have no figure and count as missed.

### Failures

**Model bench at ss_n40C_1v71 and ff_n40C_1v89_rc_high, earlier pass.** Both stopped after about
a minute with "band 32 at VCTRL 0.813359 V (0.905705 V): 4 rising CK edges after 12 ns, 5
needed". The search's first trial is band 32, and the bench measured it in the oscillator deck's
default window, which is sized for 0.7 GHz. Band 32 ran at 0.574 and 0.635 GHz at VMID there,
against 0.735 GHz in the loop bench's search at tt_27C_1v80. The osc and spur benches already
size band 32's window for 0.4 and 0.45 GHz. benches/model.py now measures a search round that
fails once more with windows for 0.4 GHz (SEARCH_SLOWEST). A round that succeeds is measured
exactly as before, so the three locked corners are unchanged wherever the bench passed. Both
crossings now run to the end. The existing tests pass.

**Osc bench at ss_125C_1v71_rc_low.** The run failed in both passes, after 7.8 minutes here,
with "band 2 at VCTRL 1.25 V: 2 rising CK edges after 12 ns, 5 needed", in the bench's run at
the other end of the range (ss, 1.71 V, -40 C, res and cap low). The curves at 125 C had
finished. We ran the failing deck once more, outside the bench, with OSC, a ring node and CKFB
recorded. The ring ran at its full rate, a 0.83 ns period, from the start, with VREG steady at
1.29 V. CK and CKFB out of sq_ckbuf followed only every third ring cycle (2.53 ns) for the first
27 ns, and then every cycle. At VCTRL 0.45 V the same deck's CK was irregular until about 12 ns.
sq_ckbuf's input is a MIM capacitor into an inverter self-biased through res_high_po, and we
expect that the bias of that node takes this long to settle after the operating point, but the
record does not show it. The bench allows 12 ns after the operating point, so the run fails.
This is a circuit result and is not fixed here. The same process, supply and temperature with
res and cap high (ss_n40C_1v71) passed. Whether the slow start matters to the loop, where the
buffer starts once before the band search, has not been run.
