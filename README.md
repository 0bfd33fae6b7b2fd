# sinquad

sinquad is a spread-spectrum quadrature transmit clock for a 1 Gb/s quarter-rate serializer on
SKY130 at 1.8 V. A fractional-N ring PLL runs at 0.92 to 1.04 GHz from a 100 MHz reference, and
a Johnson divide-by-4 of two dynamic transmission-gate flip-flops gives the four phases I, Q, IB
and QB at 230 to 260 MHz, one oscillator period apart. A MASH 1-1 modulator sets the fractional
ratio and spreads the clock down by 0.5% with a 32 kHz triangle.

The phases come from a shift register and not from a delay line, so their spacing is the
oscillator period and needs no second loop. Every clock buffer sits before the flip-flops, so
buffer mismatch is common to all four phases (Gao et al., "Advantages of Shift Registers Over
DLLs for Flexible Low Jitter Multiphase Clock Generation", sections III and IV; Dutta et al.,
"Flip-Flops for Accurate Multiphase Clocking: Transmission Gate Versus Current Mode Logic",
section II-A).

Every analog block but sq_qdiv and sq_vco is a transistor schematic with wire-load estimates.
sq_qdiv is drawn in Magic by one Tcl script (layout/sq_qdiv.tcl), matches its schematic in
netgen, and every bench that holds it simulates its capacitance extraction. sq_vco is drawn
too (layout/sq_vco.tcl), and every bench that holds it simulates its extraction in the same
way, with each group of parallel fingers merged into one device. The ring runs at 0.77 to 0.90
of its bare schematic's frequency, so it was sized for its drawn wire: wider starvers, NMOS
switches 2.5 times as wide, a larger bank, a converter whose controlled share sets most of the
current, an n+ diffusion resistor in it, and VREF 50 mV higher (doc/attempts.md). The control logic (sq_logic)
starts the bias, regulator and oscillator, searches for the band, sets the pump code of the
band it keeps from a register table, detects lock and loss of lock, and runs the modulator and
the spread. A sampled loop model is fitted to the blocks at each corner. At every corner the
loop bench settles the loop in ngspice with the detector, pump, filter, bias and regulator on
transistors and a behavioural oscillator and divider fitted at that corner, and runs ten
reference cycles of the whole loop on transistors with the modulator's RTL inside ngspice. The
whole loop on transistors until it settles is a make target outside CI. In
signoff/sinquad.toml every row but the own row frac_spur is met, and startup_vreg runs outside
CI. signoff/sq_vco.toml and signoff/sq_qdiv.toml are signed off. `signoff/pending` holds the open
rows and the plan's budgets and parts that are not met or not built, each with its reason.

## Block diagram

```
 REF 100 MHz --> sq_pfd --UP/DN--> sq_cp ---VCTRL---+--- sq_lf (R1 + C1 in parallel with C2)
                   ^                 ^ HOLD, VMID,   |
                   | FB              | PC1, PC0      v
                   |             sq_bias --VREF--> sq_ldo --VREG--> sq_vco (3-stage starved
                   |             (all currents)                      ring, 6-bit bands)
                   |                                                    | OSC (VREG swing)
                   |                                                 sq_ckbuf (level shift)
                   |                                           CKFB |     | CK, CKB
 sq_fbdiv (3 x sq_div23, /8 to /15) <---------------------------+     +--> sq_qdiv (Johnson /4)
                   ^ P2..P0, retimed inside sq_fbdiv                        I Q IB QB to the
 sq_mash11 (RTL, on FB)                                                     serializer load
```

## Results

Every figure below is from `signoff run` in CI of 9ba777e (a fresh clone in a folder with
capitals, HOME unset, `bash .ci/run` on eight cores). Transistor figures come from the
extracted sq_vco and sq_qdiv (capacitance only) and the other blocks' schematics with wire-load
estimates. Model figures come from the model fitted to blocks measured at each corner.
doc/datasheet.md gives every row at every corner and temperature end with its run, the loop's
figures, power by block, the logic's timing and the plots.

| row | limit | worst figure | where | view | status |
|---|---|---|---|---|---|
| osc_low | at most 0.91 GHz | 0.769 GHz | ff_n40C_1v89, 125 C | extracted sq_vco | met |
| osc_high | at least 1.04 GHz | 1.146 GHz | ss_125C_1v71, 125 C | extracted sq_vco | met |
| osc_overlap | at least 1% | 41.0% | ss_125C_1v71, 125 C | extracted sq_vco | met |
| temperature_hold (own row) | at least 0% | 9.73% | ss_125C_1v71, -40 C | extracted sq_vco | met |
| gain_temperature (own row) | at most 1.9 | 1.59 (band 0) | ss_125C_1v71, run at 125 C | extracted sq_vco | met |
| range_margin_top (own row) | at least 2% | 10.1% | ss_125C_1v71, 125 C | extracted sq_vco | met |
| range_margin_bottom (own row) | at least 2% | 16.4% | ff_n40C_1v89, 125 C | extracted sq_vco | met |
| chain_speed (own row) | at least 1.3 | 1.38 (a lower bound at every end) | every corner and end | extracted sq_vco and sq_qdiv | met |
| ref_spur | at most -32 dBc | -61.7 dBc | ff_n40C_1v89, 125 C | extracted sq_vco | met |
| loop_crossover_low, loop_crossover_high (own rows) | 1.125 to 1.875 MHz | 1.22, 1.69 MHz | bands 59 and 58 at ff_n40C_1v89, -40 C | extracted sq_vco, loop model | met |
| loop_phase_margin (own row) | at least 50 deg | 58.8 deg | ff_n40C_1v89, -40 C | extracted sq_vco, loop model | met |
| quad_i_q, quad_q_ib, quad_ib_qb, quad_qb_i (mean +-3 sigma, 50 samples) | -10 to 10 ps | 3.86 ps (Q to IB) | tt_27C_1v80 | extracted sq_qdiv | met |
| supply_jitter | at most 25 ps pp | 18.5 ps | ss_125C_1v71 | extracted sq_vco and sq_qdiv | met |
| jitter (estimate) | at most 25 ps rms (stretch 20) | 23.95 ps at the worst of 304 channels, N0 = 9.25 | tt_27C_1v80 | model, pump curve under the MASH pattern | met, stretch missed |
| frac_spur (own row) | at most -40 dBc | -25.3 dBc, a line at 6.25 MHz at N0 = 9.25 | tt_27C_1v80 | model, pump curve under the MASH pattern | missed, pending |
| lock_time | at most 40 us | 22.6 us | ss_125C_1v71 | model | met |
| spread | 0.45 to 0.55% | 0.495% | ss_125C_1v71 | model | met |
| spectral peak (stretch) | at least 12 dB | 14.2 dB | ff_n40C_1v89 | model | met |
| power | at most 25 mW | 13.6 mW | tt_27C_1v80 | extracted sq_vco and sq_qdiv, routed logic | met |
| lock_tt, lock_corners | locked | 1 | every corner | extracted sq_vco, both loop runs | met |
| agree_overshoot, agree_settling | at most 20% | 3.12%, 2.00% | ss_125C_1v71 | settling run against the model | met |
| vctrl_agree (own row) | -30 to 30 mV | 13.8 mV | ss_125C_1v71 | check run on transistors | met |
| startup_vreg (own row) | -20 to 20 mV | -1.83 mV (make startup on the schematic ring, bands 0 and 63) | ff_n40C_1v89, band 63 | schematic ring, extracted sq_qdiv | not run in CI, not run on the drawn ring, pending |
| logic_failures, logic_cases | 0 failures, at least 6 cases | 0 of 24 | | RTL around the model | met |
| route_violations, drv_violations | 0 | 0, 0 | | routed logic | met |
| setup_slow, hold_slow (ss_100C_1v60, 5% derate) | at least 0 ns | 0.181, 0.287 ns | | routed logic | met |
| setup_fast, hold_fast (ff_n40C_1v95, 5% derate) | at least 0 ns | 1.989, 0.106 ns | | routed logic | met |
| qdiv_spacing (signoff/sq_qdiv.toml) | -10 to 10 ps | -5.48 ps | tt_27C_1v80 | extracted sq_qdiv | met |
| vco_range (signoff/sq_vco.toml), at -40 and 125 C | at least 0% | 10.4% (band 0 reaches 1.148 GHz) | ss_125C_1v71, -40 C | extracted sq_vco alone | met |

signoff/sinquad.toml ends SIGNOFF OPEN: 34 of 36 rows are met, the three faults are caught,
and the two open rows, startup_vreg and frac_spur, stand in signoff/pending. signoff/sq_qdiv.toml
and signoff/sq_vco.toml end SIGNOFF PASS with DRC, LVS, extraction, their rows and their layout
faults. The kit has no 125 C Liberty of sky130_fd_sc_hd, so the flow's slow corner is
ss_100C_1v60 and the logic is not timed between 100 and 125 C, where slow cells are slower
still. The 1.60 V supply, below the specification's 1.71 V, covers part of that by an amount
not measured.

The loop's gain holds over temperature. A gain band's VMID gain falls 1.46 to 1.59 times from
-40 to 125 C on the drawn ring, and the pump's reference is VT ln 8 over a resistor of R1's type
and width, so Icp x R1 rises 1.72 to 1.73 times (note "Pump current from VT ln 8 over R1's own
resistor, with a 2-bit code"). The pump carries 6 + code units, with the code set by quarter of
the bank from the logic's PUMP_TABLE, 1 everywhere at reset. A unit is half of IB_CP, because
the drawn ring's gain is 1.5 to 2 times the schematic ring's (note "Pump halved for the drawn
ring's gain"). With the filter as before (R1 5.16 kOhm, C1 86.9 pF, C2 3.7 pF) the spur bench,
which measures the pump and the ring at both temperature ends, gives crossovers of 1.22 to
1.69 MHz and at least 58.8 deg over every band in use.

The phase step from about 0.9 ns overshoots 26 to 40% in the settling run and settles in 0.97
to 1.17 us, within 3.2% and 2.0% of the model. The jitter estimate at tt splits into 12.9 ps
from the MASH, 14.0 ps from the regulator, 13.0 ps from the ring's bias and 1.7 ps from the
ring itself (N0 = 9.21), and is 18.5 ps at N0 = 10.0, where the modulator is off. The jitter
row takes the worst of 304 channels of a time-domain loop with the pump's charge curve measured
under the MASH pattern, every sixteenth and third with its neighbours among them: 23.95 ps at
N0 = 9.25, 14.3 ps of it from the MASH, 1.05 ps inside the specification's 25. sq_mash11
starts from acc1 = 9/16 and acc2 = 1/4, because from zero 3/8 runs a pattern
with a line at 6.25 MHz, 19.0 ps of MASH at N0 = 9.375 with the pump's straight line (note "MASH 1-1 lines at the eighths").
The same loop shows MASH 1-1's own lines at simple fractions, -25.3 dBc at 6.25 MHz for
N0 = 9.25, which miss the own row frac_spur (note "MASH 1-1 lines at simple fractions"). The cold start (doc/startup.md) and the whole loop until it settles
(doc/loop_whole.md) were run on the schematic ring and not on the drawn one.

The settling run counts FB against REF over its last 2 us, and its divider's ratios equal the
MASH 1-1 sequence of model/mash.py. The check run starts the whole loop on transistors on
frequency with FB 1 ns late: a pre-run with the detector off measures the ring's own frequency
and trims the preset VCTRL, by 6.0 to 13.3 mV. Over ten reference cycles its FB edges follow the
modulator's sequence and gain 393 to 452 ps of phase at the three corners. The model, started where the check run
started and fitted to its ten FB edges, gives the VCTRL at which the transistor ring reaches
the target, which vctrl_agree compares with the osc bench's curve.

## Range and clock chain

The osc bench prints how far the bands in use reach beyond each end of the range, below
0.92 GHz at VCTRL 0.45 V and above 1.04 GHz at 1.25 V. It then searches the highest frequency at
which the clock chain counts right: a sine of the ring's full VREG swing drives sq_ckbuf, which
clocks the extracted sq_qdiv with the serializer load and sq_fbdiv, whose ratio a stand-in for
the logic moves through every value from 8 to 15 and two MASH 1-1 channels. The search starts
at 1.3 times band 0's frequency at VCTRL 1.25 V and steps by 6%, at most three times
(benches/chain_speed.py). The figures below are from the osc bench in CI of 9ba777e, on the
extracted sq_vco and sq_qdiv. The search stops after two runs, so every figure is a lower bound.

| corner, temperature | band 0 at 1.25 V | highest counted right | over band 0 |
|---|---|---|---|
| tt_27C_1v80, -40 C | 1.470 GHz | at least 2.025 GHz | at least 1.378 |
| tt_27C_1v80, 125 C | 1.406 GHz | at least 1.937 GHz | at least 1.378 |
| ss_125C_1v71, -40 C | 1.141 GHz | at least 1.572 GHz | at least 1.378 |
| ss_125C_1v71, 125 C | 1.146 GHz | at least 1.579 GHz | at least 1.378 |
| ff_n40C_1v89, -40 C | 1.854 GHz | at least 2.555 GHz | at least 1.378 |
| ff_n40C_1v89, 125 C | 1.754 GHz | at least 2.417 GHz | at least 1.378 |

On the schematic ring the extracted sq_qdiv was the first to miss, at 1.730 GHz at
ss_125C_1v71 and -40 C, where every I period was wrong. sq_ckbuf reached this only once its
crossing latch was removed (doc/notes/ckbuf_latch_speed.md).

The range's top holds 10.1% at ss_125C_1v71 and 125 C, where band 0 is the only band in use
cold and one of seven hot. At ff_n40C_1v89 the bands in use run to band 63, the slow end of the
bank, and reach 16.4% below 0.92 GHz at 125 C.

## Quadrature divider

sq_qdiv is drawn by layout/sq_qdiv.tcl (doc/layout_qdiv.png). Each flip-flop is one row with
its PMOS above and its NMOS below, and every net runs on a metal1 track in the channel between
the rows. The second flip-flop is the mirror of the first about the clock spine, where CK
enters from below and CKB from above on metal2, so both flip-flops see the same clock wire.
The four output inverters have the same orientation and wiring, and each output runs the full
width on its own track between two others. Shorted dummies close both row ends, and VSS is the
only net on the substrate.

Each flip-flop has a dummy input, a transmission gate with the master node's gate load, driven
by the other flip-flop's unused output (Q and IB), so every phase drives exactly one input
stage. In CI of 26282d8 the block is DRC clean in Magic's full rules and the kit's KLayout deck,
matches its schematic in netgen (65 devices a side, the output inverters' fingers counted
apart), and its extraction carries 142.0 fF of wiring: 11.84, 11.84, 11.91 and 11.58 fF on I,
Q, IB and QB, 13.57 fF on CK and 11.24 fF on CKB (summed from that run's extracted netlist).
The layout has not changed since, and CI of fe5736a passes DRC, LVS and extraction on it.

| figure | value | run (sq_qdiv extracted, every other block schematic) |
|---|---|---|
| area | 603 um2 | signoff/sq_qdiv.toml, CI of fe5736a |
| wiring capacitance | 142.0 fF | CI of 26282d8 (pex) |
| spacing mean of the 50 samples, I-Q, Q-IB, IB-QB, QB-I | 0.02, 0.74, -0.10, -0.66 ps | quad bench at tt_27C_1v80, CI of fe5736a |
| spacing sigma of the 50 samples | 1.05, 1.04, 0.96, 0.94 ps | the same |
| duty cycle, mean of the 50 samples | 49.40 to 49.42% | the same |
| spacing error with nominal devices, Q-IB and QB-I | +1.40, -1.46 ps | supply bench at ss_125C_1v71, CI of fe5736a |
| VREG, headroom at the sine's low, rejection at 10 MHz | 1.241 V, 0.455 V, 38.5 dB | the same |
| rejection to the ring's bias current at 10 MHz | 45.3 dB | the same |
| supply jitter, its 10 MHz part | 14.9 ps pp, 12.5 to 13.0 ps pp | the same |

The layout fault (tests/faults/qdiv_ck_strap_via.patch, the via of each CK strap left out) is
caught by LVS. With nominal devices IB and QB come about 1.4 ps late at ss_125C_1v71, against
the plan's 1 ps for a spacing's mean. The quad rows hold it, and it stands in `signoff/pending`
as quad_mean.

## Ring oscillator layout

sq_vco is drawn by layout/sq_vco.tcl (doc/layout_vco.png) with Magic's own device generators,
placed from one size table and wired by the script. The three stages stand side by side as
columns, each with its PMOS starver, switches, NMOS switch and NMOS starver from the VREG rail
down to the VSS rail, and each column's band bank hangs below it. Each ring node runs down a
metal4 spine that ends on its own last MIM, and OSC returns from the third column to the first
on metal4 over the VBP band. The switching devices keep their contacts' metal1 only at the end
of each column that its strap reaches. The bias part, with CDN and CDP, stands to the right,
with RF and RC's seven-leg n+ diffusion serpentine beyond it. VSS is the only net on the
substrate.

The ring is sized for its drawn wire. Against the first cut the starvers are 1.4 times as wide,
the NMOS switches 2.5 times, MQ half, the converter's mirror MPCC 1.5 times, and the bank's MIMs
1.6 times in area with switches 1.45 times as wide. The converter (MNC and MPC) runs at twice its
first current into an RC of half the length, so MPCC mirrors it 1:9 and the converter's noise
referred to VCTRL is about 1.4 times lower at the same gain. The fixed share comes from RF on VREG alone,
because MPF's PTAT share (and the IB filter on its gate) made the bands run faster hot. RC is
an n+ diffusion resistor, whose rise with temperature takes out part of the converter's. The
steps that led here are in doc/attempts.md (attempt 6).

On e5107ce the block is DRC clean in Magic's full rules and the kit's KLayout deck and matches
its schematic less the wire-load estimates in netgen (`signoff run signoff/sq_vco.toml`,
6427 um2). The extraction carries these capacitances, summed from its netlist (the ring-alone
bench prints the ring nodes' figures and their split by the net at the other end):

| net | NA | NB | OSC | VBN | VBP | VCTRL | IB | all |
|---|---|---|---|---|---|---|---|---|
| fF | 39.70 | 38.06 | 44.90 | 147.53 | 127.15 | 20.97 | 9.54 | 883.2 |

The ring alone, on sq_ldo's output with sq_bias and loaded by sq_ckbuf (benches/vco_range.py),
gives these ends of the range (`signoff run signoff/sq_vco.toml` and `signoff sim signoff/sq_vco.toml vco --schematic`
on e5107ce, the second for the bare schematic, whose sizes are the
same):

| corner | band 0 at VCTRL 1.25 V, extracted / schematic, -40 / 125 C | band 63 at VCTRL 0.45 V, extracted / schematic, -40 / 125 C | vco_range, -40 / 125 C |
|---|---|---|---|
| tt_27C_1v80 | 1.480 / 1.871, 1.411 / 1.727 GHz | 0.440 / 0.493, 0.556 / 0.618 GHz | 42.3 / 35.7% |
| ss_125C_1v71 | 1.148 / 1.495, 1.151 / 1.436 GHz | 0.305 / 0.347, 0.410 / 0.460 GHz | 10.4 / 10.6% |
| ff_n40C_1v89 | 1.866 / 2.305, 1.759 / 2.124 GHz | 0.635 / 0.704, 0.768 / 0.850 GHz | 30.9 / 16.5% |

The drawn ring runs at 0.77 to 0.83 of the bare schematic in band 0 and 0.88 to 0.90 in band 63.
Every bench of signoff/sinquad.toml that holds the ring simulates this extraction, as it does
sq_qdiv's. The layout fault (tests/faults/vco_switch_bit_line.patch, two bank switches' gates
landed on the neighbouring bit line) is caught by LVS.

## CI time

CI of 9ba777e ran in a fresh clone (a path with capitals, a read-only copy of shared/ beside it,
HOME unset) on all eight cores with nothing beside it. It exited 0 in 54.5 minutes, pytest ran
897 tests, signoff/sinquad.toml ended SIGNOFF OPEN with its two open rows pending, and
signoff/sq_vco.toml and signoff/sq_qdiv.toml SIGNOFF PASS. The minutes that its benches and
faults print add up to 217.3, past the 180 that lets CI land on two cores:

| bench or fault | printed minutes | a run |
|---|---|---|
| osc | 54.8 | 6.0 to 12.1, with two chain-speed runs and the other end's gain |
| spur | 36.5 | 4.3 to 7.8, with the loop's margins |
| loop | 26.6 | 7.9 to 9.3 a corner, with the check run's pre-run |
| model | 26.5 | 6.1 to 13.1, the most at tt with the noise sources, the pattern and the channels |
| supply | 22.8 | ss_125C_1v71 |
| quad | 7.9 | 0.13 to 0.21 a sample, 50 samples at tt |
| power | 7.2 | tt, most of it the loop's presets |
| qdiv (signoff/sq_qdiv.toml) | 5.4 | 50 samples at tt |
| vco (signoff/sq_vco.toml) | 1.9 | 0.29 to 0.36 a run, six runs |
| logic | 1.0 | |
| flow | 0.0 | reads the reports only |
| faults cp_reference_width, lf_zero_resistor, watchdog_ref2 | 12.9, 12.7, 1.1 | |
| total | 217.3 | |

The benches simulate sq_vco's extraction with its parallel fingers merged (note "The extracted
ring doubled the benches' time"); without that, the ring's benches ran about twice as long.
The minutes are each bench's wall time. CI of b5df667 printed 169.7 and CI of 68c8c4d, with
documents alone changed after it, 222.0; over runs on this machine the benches have printed 164
to 222 minutes, so 180 is not held. That is still to mend.
The faults were caught: the pump's reference diode drawn
ten times wide and the loop filter's R1 drawn at a tenth of its length (jitter 66.9 and 51.8 ps
at the worst channel), the REF watchdog toggling on every REF edge instead of every eighth, the
missing CK strap vias in sq_qdiv and two bank switches' gates on the wrong bit lines in sq_vco
(LVS). CI of 383188e, the same circuits with shorter search windows, failed: the spur bench at
ss_125C_1v71 and -40 C and the loop bench at ss_125C_1v71 measured band 63 and band 32 at VMID
in windows sized for 0.45 and 0.7 GHz, where the drawn ring runs near 0.4 and 0.6 GHz. `make loop`, the main job, took 8.8 minutes in
the same clone of 9ba777e with HOME unset, printed "Rows still open: none" and exited 0. CI was
last run on two cores on 81d098c (64.7 minutes for 125.5 printed minutes, doc/loop_timing.md),
and not since.

Crossing runs outside CI (ss devices at -40 C, ff devices at 125 C, and the passives' corners
against the transistors') are recorded in doc/crossing.md. They were made on 8cd19e1, on an
earlier ring before sq_qdiv was drawn, and have not been repeated since.

## Running it

Two commands do everything on a fresh machine of this kind, including the Python packages:

| command | what it does |
|---|---|
| `make loop` | the main job: builds the netlists, the layouts of sq_qdiv and sq_vco and the co-simulation, runs the loop bench at tt_27C_1v80 through `signoff sim` (its settling run and its ten cycles of the whole loop on transistors, about 9 minutes), prints its figures and the rows still open, and writes `doc/lock_tt.png` |
| `make test` | builds everything from source (the netlists, the co-simulation, the layouts of sq_qdiv and sq_vco, the bring-up library and sq_logic through the stock OpenROAD flow, about 6.5 minutes in CI, the flow on two threads), runs pytest, then `signoff run` on signoff/sinquad.toml, signoff/sq_vco.toml and signoff/sq_qdiv.toml |

CI runs `.ci/run`, which calls `make test`. Outside CI, `make loop-whole CORNER=tt_27C_1v80`
runs the whole loop on transistors until it settles (18.4 minutes at tt on fe5736a with the
schematic ring, doc/loop_whole.md), `make synth` maps the logic to the kit's cells, `make flow` takes it
through the stock OpenROAD flow into build/flow, `make sw` builds the bring-up library, `make
layout` draws sq_qdiv and sq_vco into build/layout (`make layout-png` and `make layout-vco-png`
also write doc/layout_qdiv.png and doc/layout_vco.png from them), `make -j2 crossing` runs the crossing corners (doc/crossing.md), and `make logic-bench`
runs the logic's cases without signoff. `make -j6 startup` runs the cold start of sq_core at
the three corners in bands 0 and 63 (doc/startup.md), and `make -j2 pattern` the pump under
2000 cycles of the MASH pattern at N0 = 10.001 and 9.37 at tt_27C_1v80 (doc/pump_pattern.md).
Each run takes 12 to 87 minutes, too long for CI. A deck run by hand needs signoff's ngspice
start-up lines in a .spiceinit in its folder (doc/notes/ngspice_outside_signoff.md).

The project needs these tools on the path: `signoff` (the project's sign-off command), ngspice
45 with XSPICE and d_cosim, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys with read_slang,
OpenROAD with OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME` (/opt/orfs/flow if unset), gcc
(installed by .ci/run from Debian's packages where it is missing), and Python 3.11 with numpy, scipy, control,
cocotb, pytest and matplotlib (installed by the make targets from PyPI). The SKY130 PDK is
expected under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off.
In CI of 9ba777e signoff/sinquad.toml ended SIGNOFF OPEN with its open rows pending, and
signoff/sq_vco.toml and signoff/sq_qdiv.toml SIGNOFF PASS.

## Datasheet

doc/datasheet.md gives the ports of sq_core and sq_logic, the register map, the operating
states, the bring-up library's use, every row's figure at every corner with its run and view,
the pump and filter, the loop's margins by band and temperature end, the jitter by
source, power by block, area and what is not met.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, netlisted by `make netlist` into build/ |
| spice/ | hand-written parents, sq_fbdiv and sq_core |
| layout/ | the drawing scripts of sq_qdiv and sq_vco, the script that plots a GDS, and the one that merges the parallel fingers of sq_vco's extraction for the benches |
| rtl/ | sq_logic and its blocks, sq_mash11 and the co-simulation top |
| flow/ | the stock OpenROAD flow's configuration, SDC and run script for sq_logic |
| sw/ | the C bring-up library and its ctypes bridge (sw/README.md) |
| tb/ | the logic's cocotb cases around the model, its Icarus reset test, synthesis, the lock-time run, the bring-up library's cases and the logic's activity run for power |
| model/ | the sampled loop model, the MASH 1-1 reference, the spread and the noise sources |
| benches/ | signoff's command benches (osc, spur, model, logic, loop, quad, supply, power, flow, qdiv and vco) and their measurements; benches/dev/ holds development decks that nothing signs off |
| tests/ | pytest for every measurement, the model and the logic, and the planted faults under tests/faults/ |
| signoff/ | the three configurations (sinquad.toml of kind models, sq_vco.toml and sq_qdiv.toml of kind analog), the copied limits and the pending list |
| doc/ | datasheet, design review, loop model, loop timing, plots and the notes on design failures (doc/notes/) |

| bench | what it runs | rows |
|---|---|---|
| osc (benches/osc.py) | sq_bias, sq_ldo, sq_vco and sq_ckbuf with the dividers as load, the bands that cover 0.91 to 1.04 GHz found by a search, at both temperature ends, each gain band's VMID gain at the other end too, and the clock chain's speed | osc_low, osc_high, osc_overlap, temperature_hold, range_margin_top, range_margin_bottom, chain_speed, gain_temperature |
| spur (benches/spur.py) | sq_pfd, sq_cp and sq_lf in lock with the MASH edge pattern at N0 = 9.37, and the oscillator's gain; then the pump, the filter, the ring's lag and the curves of the bands in use at its temperature end, and the crossover and phase margin of each band in use with the pump at its band's code | ref_spur, loop_crossover_low, loop_crossover_high, loop_phase_margin |
| model (benches/model.py) | every block measured at its corner (the pump at each code that the pump table uses), then the loop model, the RTL's spread and the lock-time run; at tt_27C_1v80 also the noise sources, 300 cycles of sq_pfd and sq_cp under the MASH pattern at N0 = 9.37 for the pump's charge curve (benches/pump_pattern.py), and the time-domain loop with that curve at 188 channels of 9.2 to 10.4 (model/channels.py) | jitter, lock_time, spread, frac_spur |
| logic (benches/logic.py) | every cocotb case of sq_logic around the model, and the reset test | logic_failures, logic_cases |
| loop (benches/transistor_loop.py) | presets measured at its corner, then two runs in place of the whole loop: the settling run (sq_pfd, sq_cp, sq_lf, sq_bias and sq_ldo on transistors, the oscillator and dividers behavioural, fitted at the corner, benches/settling.py) against the model, and ten reference cycles of the whole loop on transistors with sq_mash11 in d_cosim, which must count right and correct the right way | lock_tt, lock_corners, agree_overshoot, agree_settling, vctrl_agree |
| quad (benches/quad.py) | sq_ckbuf driving the extracted sq_qdiv and the serializer load (an inverter of 29 sc_hd fingers, 58 fF of gate, and 30 fF of wire a phase), OSC from a kit inverter on VREG of sq_bias and sq_ldo, one mismatch sample a run | quad_i_q, quad_q_ib, quad_ib_qb, quad_qb_i |
| supply (benches/supply.py) | sq_bias, sq_ldo and sq_ckbuf on transistors with the extracted sq_vco and sq_qdiv, the band the search keeps near N0 = 9.37 at its lock point, VCTRL held by the precharged filter with the pump off, a 20 mV pp 10 MHz sine on VDD through 2 Ohm, 1.1 us to settle and ten sine periods judged | supply_jitter |
| power (benches/power.py) | at tt_27C_1v80, the loop bench's presets, then sq_core on transistors started at its own lock point with a 0 V meter on each block's supply, 20 reference cycles averaged; the routed netlist of sq_logic in Icarus (the kit's functional cell models) around the loop model from a cold start into SPREAD, and OpenSTA's report_power on its VCD with the routed parasitics at the typical Liberty | power |
| flow (benches/flow.py) | reads the stock flow's reports of the routed sq_logic (`make flow` writes them before sign-off) | route_violations, drv_violations, setup_slow, hold_slow, setup_fast, hold_fast |
| qdiv (benches/qdiv.py, signoff/sq_qdiv.toml) | the extracted sq_qdiv alone, clocked by kit clock inverters (clkinv_4 then clkinv_8 on each side) from a differential source with 100 ps edges, with the serializer load | qdiv_spacing |
| vco (benches/vco_range.py, signoff/sq_vco.toml) | the extracted sq_vco alone on sq_ldo's output with sq_bias, loaded by sq_ckbuf, whose outputs carry the gates of sq_qdiv's and sq_fbdiv's clock inputs as capacitors; band 63 at VCTRL 0.45 V, then band 0 at 1.05 and 1.25 V | vco_range |

Every transistor deck drives PC1 and PC0 from the code of its band through kit buffers.

`make synth` maps sq_logic to sky130_fd_sc_hd with Yosys (read_slang) and fails on any latch.
The schematics were first laid out from device lists by short drafting scripts, which were not
kept. They are maintained as xschem sources, and no file in the repository is generated from
another except what the Makefile writes into build/ and the plots in doc/: doc/layout_qdiv.png
and doc/layout_vco.png are written by `make layout-png` and `make layout-vco-png` (layout/plot.py), doc/layout_logic.png by `make flow-png`
(flow/plot.py, from the flow's own final image), and the others name their runs in
doc/datasheet.md.
