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

Every figure below is from `signoff run` in CI of 4d47b51 (a fresh clone in a folder with
capitals, an empty HOME, `bash .ci/run` on six cores). Its circuits are those of fe5736a, whose
CI gave every other row the same figure to the printed digit. Transistor figures come from the
schematic with wire-load estimates, except sq_qdiv, which every bench simulates as extracted
from its layout (capacitance only). Model figures come from the model fitted to blocks measured
at each corner. doc/datasheet.md gives every row at every corner and temperature end with its
run, the loop's figures, power by block, the logic's timing and the plots. vco_range comes from
`signoff run signoff/sq_vco.toml` in CI of 3597241, the commit that packed the drawing.

| row | limit | worst figure | where | view | status |
|---|---|---|---|---|---|
| osc_low | at most 0.91 GHz | 0.851 GHz | ff_n40C_1v89, 125 C | schematic | met |
| osc_high | at least 1.04 GHz | 1.081 GHz | ss_125C_1v71, 125 C | schematic | met |
| osc_overlap | at least 1% | 18.6% | ss_125C_1v71, 125 C | schematic | met |
| temperature_hold (own row) | at least 0% | 4.15% | ss_125C_1v71, -40 C | schematic | met |
| gain_temperature (own row) | at most 1.9 | 1.81 (band 57) | ff_n40C_1v89, run at 125 C | schematic | met |
| range_margin_top (own row) | at least 2% | 3.92% | ss_125C_1v71, 125 C | schematic | met |
| range_margin_bottom (own row) | at least 2% | 7.51% | ff_n40C_1v89, 125 C | schematic | met |
| chain_speed (own row) | at least 1.3 | 1.38 (a lower bound at every end) | every corner and end | schematic, extracted sq_qdiv | met |
| ref_spur | at most -32 dBc | -65.8 dBc | ff_n40C_1v89, 125 C | schematic | met |
| loop_crossover_low, loop_crossover_high (own rows) | 1.125 to 1.875 MHz | 1.21, 1.84 MHz | band 50 at ff_n40C_1v89, 125 C; band 25 at tt_27C_1v80, -40 C | schematic, loop model | met |
| loop_phase_margin (own row) | at least 50 deg | 58.9 deg | band 50 at ff_n40C_1v89, 125 C | schematic, loop model | met |
| quad_i_q, quad_q_ib, quad_ib_qb, quad_qb_i (mean +-3 sigma, 50 samples) | -10 to 10 ps | 3.85 ps (Q to IB) | tt_27C_1v80 | extracted sq_qdiv | met |
| supply_jitter | at most 25 ps pp | 14.9 ps | ss_125C_1v71 | schematic, extracted sq_qdiv | met |
| jitter (estimate) | at most 25 ps rms (stretch 20) | 24.3 ps at the worst channel, N0 = 9.3333 | tt_27C_1v80 | model, pump curve under the MASH pattern | met, stretch missed |
| frac_spur (own row) | at most -40 dBc | -25.3 dBc, a line at 12.5 MHz at N0 = 9.25 | tt_27C_1v80 | model, pump curve under the MASH pattern | missed, pending |
| lock_time | at most 40 us | 22.6 us | tt_27C_1v80 | model | met |
| spread | 0.45 to 0.55% | 0.493% | ss_125C_1v71 | model | met |
| spectral peak (stretch) | at least 12 dB | 14.3 dB | ff_n40C_1v89 | model | met |
| power | at most 25 mW | 12.4 mW | tt_27C_1v80 | schematic, extracted sq_qdiv, routed logic | met |
| lock_tt, lock_corners | locked | 1 | every corner | schematic, both loop runs | met |
| agree_overshoot, agree_settling | at most 20% | 0.80%, 3.58% | ss_125C_1v71, tt_27C_1v80 | settling run against the model | met |
| vctrl_agree (own row) | -30 to 30 mV | 13.2 mV | tt_27C_1v80 | check run on transistors | met |
| startup_vreg (own row) | -20 to 20 mV | -1.83 mV (make startup, bands 0 and 63) | ff_n40C_1v89, band 63 | schematic, extracted sq_qdiv | not run in CI, pending |
| logic_failures, logic_cases | 0 failures, at least 6 cases | 0 of 24 | | RTL around the model | met |
| route_violations, drv_violations | 0 | 0, 0 | | routed logic | met |
| setup_slow, hold_slow (ss_100C_1v60, 5% derate) | at least 0 ns | 0.223, 0.263 ns | | routed logic | met |
| setup_fast, hold_fast (ff_n40C_1v95, 5% derate) | at least 0 ns | 1.975, 0.090 ns | | routed logic | met |
| qdiv_spacing (signoff/sq_qdiv.toml) | -10 to 10 ps | -5.48 ps | tt_27C_1v80 | extracted sq_qdiv | met |
| vco_range (signoff/sq_vco.toml), at -40 and 125 C | at least 0% | -19.9% (band 0 reaches 0.833 GHz) | ss_125C_1v71, -40 C | extracted sq_vco alone | missed, pending |

signoff/sinquad.toml ends SIGNOFF OPEN: 34 of 36 rows are met, the three faults are caught,
and the two open rows, startup_vreg and frac_spur, stand in signoff/pending. signoff/sq_qdiv.toml
ends SIGNOFF PASS with DRC, LVS, extraction, qdiv_spacing and the layout
fault. signoff/sq_vco.toml passes DRC, LVS, extraction and its layout fault, and ends SIGNOFF
OPEN with vco_range pending. The kit has no 125 C Liberty of sky130_fd_sc_hd, so the flow's slow corner is
ss_100C_1v60 and the logic is not timed between 100 and 125 C, where slow cells are slower
still. The 1.60 V supply, below the specification's 1.71 V, covers part of that by an amount
not measured.

The loop's gain now holds over temperature. sq_vco's switching devices keep the hot ring
starved, so a gain band's VMID gain falls at most 1.81 times from -40 to 125 C (note "sq_vco
lost two thirds of its gain from -40 to 125 C"), and the pump's reference is VT ln 8 over a
resistor of R1's type and width, so Icp x R1 rises 1.72 to 1.73 times (note "Pump current from
VT ln 8 over R1's own resistor, with a 2-bit code"). The pump carries 6 + code units, with the
code set by quarter of the bank from the logic's PUMP_TABLE, 1 everywhere at reset. With the
filter re-derived (R1 5.16 kOhm, C1 86.9 pF, C2 3.7 pF) the spur bench, which measures the pump
and the ring at both temperature ends, gives crossovers of 1.21 to 1.84 MHz and at least
58.9 deg over every band in use. The model bench's own figures at each corner's temperature are
1.24 to 1.75 MHz and at least 58.8 deg.

The phase step from about 0.9 ns overshoots 31 to 42% in the settling run and settles in 0.89
to 1.14 us, within 0.8% and 3.6% of the model. The jitter estimate at tt splits into 14.6 ps
from the MASH, 13.5 ps from the regulator, 11.0 ps from the ring's bias and 1.9 ps from the
ring itself (N0 = 9.21), and is 16.9 ps at N0 = 10.0, where the modulator is off. The jitter
row takes the worst of 188 channels of a time-domain loop with the pump's charge curve measured
under the MASH pattern: 24.3 ps at N0 = 9.3333, 16.9 ps of it from the MASH. The pump is linear
within 0.36% under the pattern (doc/pump_pattern.md). The same loop shows MASH 1-1's own lines
at simple fractions, -25.3 dBc at 12.5 MHz for N0 = 9.25, which miss the own row frac_spur
(note "MASH 1-1 lines at simple fractions"). From a supply ramp with no preset, sq_ldo reaches
its regulating state with the ring running at every corner in bands 0 and 63 (doc/startup.md). Against CI
of 2aa0304 the MASH term fell from 17.9 ps and the regulator and bias terms rose from 10.1 and
7.2 ps.

The settling run counts FB against REF over its last 2 us, and its divider's ratios equal the
MASH 1-1 sequence of model/mash.py. The check run starts the whole loop on transistors at its
own lock point with FB 1 ns late, and over ten reference cycles its FB edges follow the
modulator's sequence and gain 464 to 568 ps of phase. The model, started where the check run
started and fitted to its ten FB edges, gives the VCTRL at which the transistor ring reaches
the target, which vctrl_agree compares with the osc bench's curve. The whole loop on
transistors, run until it settles at tt_27C_1v80 on fe5736a, agrees with the model within
3.2% in overshoot and 0.1% in settling (doc/loop_whole.md). That run is not a CI figure.

## Range and clock chain

The osc bench prints how far the bands in use reach beyond each end of the range, below
0.92 GHz at VCTRL 0.45 V and above 1.04 GHz at 1.25 V. It then searches the highest frequency at
which the clock chain counts right: a sine of the ring's full VREG swing drives sq_ckbuf, which
clocks the extracted sq_qdiv with the serializer load and sq_fbdiv, whose ratio a stand-in for
the logic moves through every value from 8 to 15 and two MASH 1-1 channels. The search starts
at 1.3 times band 0's frequency at VCTRL 1.25 V and steps by 6%, at most three times
(benches/chain_speed.py). The figures below are from the osc bench in CI of fe5736a, schematic
with the extracted sq_qdiv.

| corner, temperature | band 0 at 1.25 V | highest counted right | over band 0 |
|---|---|---|---|
| tt_27C_1v80, -40 C | 1.420 GHz | at least 2.198 GHz | at least 1.55 |
| tt_27C_1v80, 125 C | 1.300 GHz | at least 2.014 GHz | at least 1.55 |
| ss_125C_1v71, -40 C | 1.117 GHz | 1.632 GHz | 1.46 |
| ss_125C_1v71, 125 C | 1.081 GHz | at least 1.673 GHz | at least 1.55 |
| ff_n40C_1v89, -40 C | 1.790 GHz | at least 2.772 GHz | at least 1.55 |
| ff_n40C_1v89, 125 C | 1.602 GHz | at least 2.480 GHz | at least 1.55 |

At ss_125C_1v71 and -40 C the extracted sq_qdiv is the first to miss, at 1.730 GHz, where every
I period is wrong. sq_ckbuf reached this only once its crossing latch was removed
(doc/notes/ckbuf_latch_speed.md).

The range's top holds 3.92% at ss_125C_1v71 and 125 C, where the bands in use are the bank's
fastest. It was 0.56% while the hot ring was slowed by its switching devices, and the ring that
mended the gain over temperature lifted it too (doc/attempts.md). At ff_n40C_1v89 the bands in
use run to band 63, the slow end of the bank, and reach 7.5% below 0.92 GHz at 125 C.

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

| bench | minutes a run in CI of 4d47b51, six cores |
|---|---|
| osc | 5.6 to 8.7, with two chain-speed runs and the other end's gain |
| spur | 4.1 to 5.5, with the loop's margins |
| model | 4.3 to 5.8, and 9.3 at tt with the noise sources, the pattern and the channels |
| logic | 0.8 |
| loop | 5.7 to 6.7 a corner |
| quad | about 0.14 a sample, 50 samples at tt |
| supply | 17.8 (ss_125C_1v71) |
| power | 5.0 (tt), 3.5 of it the loop's presets |
| flow | reads the reports only; `make flow` took 6 minutes on two threads before it |
| qdiv (signoff/sq_qdiv.toml) | 4.5 for 50 samples at tt |
| vco (signoff/sq_vco.toml) | 0.46 to 0.54 a run, six runs (CI of be2cb92) |

CI of 3597241, the commit that packed sq_vco's drawing, ran in a fresh clone (a path with
capitals, a read-only copy of shared/ beside it, an empty HOME) on all eight cores with nothing
beside it. It exited 0 in 38.9 minutes. pytest ran 853 tests, every row of
signoff/sinquad.toml gave the same figure as in CI of 4d47b51, signoff/sinquad.toml and
signoff/sq_vco.toml ended SIGNOFF OPEN with their open rows pending, and signoff/sq_qdiv.toml
SIGNOFF PASS. vco_range moved from -22.6 to -19.9%. The benches and faults printed 165.7
minutes: osc 43.4, spur 27.6, model 19.1, loop 19.2, supply 17.6, quad 6.9, power 5.3, qdiv 4.0,
vco 3.0 (0.53 to 0.62 a run), logic 0.9, flow 0.0 and the faults 8.8, 9.0, 0.8, and 0.0 for each
of the two layout faults. The commit after it lets the ring-alone bench run on a schematic,
which holds no wire, and changes documents only. CI of that commit, dfd2311, ran the same way
with nothing else on the machine and was green in 44.1 minutes, with 854 tests and the same
verdicts and figures (vco_range -19.9%). Its benches and faults printed 203.3 minutes (osc 57.9,
spur 39.0, model 22.5, loop 21.0, supply 21.0, quad 7.5, power 5.7, qdiv 4.6, vco 3.2, logic 1.0
and the faults 9.5, 9.4 and 1.0), over the 180 that lets CI land on two cores. The benches of
signoff/sinquad.toml are the same in both commits and CI took 214.7 CPU minutes against 175.8,
so the machine ran slower in that run. The 180 holds only with the margin of the faster run.

CI of a37deb6, which adds the development screen of resized rings and its record and leaves
every circuit and bench of signoff as it was, ran in a fresh clone in a path with capitals with
an empty HOME on all eight cores with nothing beside it, and without shared/ beside it, so
signoff's lock check had nothing to compare. It exited 0 in 44.7 minutes. pytest ran 859 tests,
the three configurations ended as in CI of 3597241, and the open rows gave the same figures
(frac_spur -25.3 dBc, vco_range -19.9%). Its benches and faults printed 186.7 minutes (osc 50.5,
spur 30.5, loop 20.9, model 20.5, supply 19.4, quad 8.2, power 6.0, qdiv 4.6, vco 3.7, logic 0.9,
flow 0.0 and the faults 10.3, 10.4 and 0.9), again over 180.
CI of dd29791, which changes only development scripts and documents after it, ran the same way
with a read-only copy of shared/ beside it, so the lock check passed. It exited 0 in 39.3
minutes with 859 tests and the same verdicts and open figures, and its benches and faults
printed 169.0 minutes (osc 43.7, spur 29.1, model 20.2, loop 19.7, supply 18.2, quad 7.0, power
5.4, qdiv 3.9, vco 3.0, logic 0.8, flow 0.0 and the faults 8.6, 8.6 and 0.8). The same benches
printed 165.7 to 203.3 minutes over four runs, so the 180 holds on a quiet machine only.

CI of 4d47b51 took 43.3 minutes on six cores (`taskset -c 2-7`) in a fresh clone, while the two
ff_n40C_1v89 runs of `make startup` held the other two. pytest ran 834 tests. The minutes that
its benches and faults print add up to 163.6, under the 180 that lets CI land on two cores:

| bench or fault | printed minutes |
|---|---|
| osc | 43.8 |
| spur | 28.0 |
| model | 19.3 |
| loop | 18.7 |
| supply | 17.8 |
| quad | 6.9 |
| power | 5.0 |
| qdiv | 4.5 |
| logic | 0.8 |
| flow | 0.0 |
| faults lf_zero_resistor, cp_reference_width, watchdog_ref2 | 8.9, 8.9, 0.8 |
| total | 163.6 |

The osc bench printed 43.8 minutes against 56.5 in CI of fe5736a. About 9 of the difference is
the chain-speed search, which now stops after two runs of about 45 s, and the rest came with six
benches side by side instead of eight. The model bench at tt gained about 3 minutes for the
pattern and the channels, in its own run and in each of the two faults that rerun it. CI was last run on two cores on
81d098c (64.7 minutes for 125.5 printed minutes, doc/loop_timing.md), and not since. The
faults were caught: the pump's reference diode drawn ten times wide and the loop filter's R1
drawn at a tenth of its length (jitter 55.6 and 48.0 ps at the worst channel), the REF
watchdog toggling on every REF edge instead of every eighth, and the missing CK strap vias in
sq_qdiv (LVS). CI of 4d71b79, the same benches with the pattern's and cold start's records
written at fewer digits, was green in 52.4 minutes on eight cores with the long runs of `make
startup` and `make pattern` beside it.

CI of d3cb533, the final code, ran in a fresh clone (a path with capitals, a read-only copy of
shared/ beside it, an empty HOME) on eight cores, with `make loop` on one of them. It was green
in 38.8 minutes with the same verdicts as CI of be2cb92 below. Its benches and faults printed
164.4 minutes: osc 43.6, spur 26.6, model 18.5, loop 18.7, supply 17.3, quad 7.0, power 5.1,
qdiv 4.0, vco 2.9, logic 0.9, flow 0.0 and the faults 9.1, 9.3, 1.2, 0.0 and 0.0. `make loop`
took 6.3 minutes on one core in a new clone of d3cb533 and exited 0.

CI of be2cb92, the commit that added sq_vco's layout and configuration, ran in a fresh clone
(a path with capitals, a read-only copy of shared/ beside it, HOME unset) on all eight cores
with nothing beside it. It was green in 38.0 minutes. pytest ran 846 tests, every row of
signoff/sinquad.toml gave the same figure as in CI of 4d47b51, signoff/sinquad.toml and
signoff/sq_vco.toml ended SIGNOFF OPEN with their open rows pending, and signoff/sq_qdiv.toml
SIGNOFF PASS. Its benches and faults printed 163.1 minutes: osc 42.8, spur 27.3, model 18.9,
loop 18.8, supply 16.9, quad 7.2, power 5.2, qdiv 3.9, vco 3.0, logic 0.8, flow 0.0 and the
faults 8.7, 8.7, 0.8 and 0.0 for each of the two layout faults.

CI of d4ef8b0, whose benches and circuits are those of 4d47b51, ran on all eight cores with
nothing beside it. It was green in 39.6 minutes with the same figures, pytest 834 passed,
sinquad SIGNOFF OPEN with its two open rows pending and sq_qdiv SIGNOFF PASS, and its printed
minutes added up to 170.8 (osc 45.7, spur 29.2, model 19.9, loop 19.8, supply 18.9, quad 7.2,
power 5.6, qdiv 4.5, logic 1.0 and the faults 19.1).

`make loop`, the main job, took 6.2 minutes in a new clone of be2cb92 (a path with capitals, an
empty HOME, two cores), printed "Rows still open: none" and exited 0. With HOME unset instead of
empty, signoff's own Magic run on sq_qdiv crashed (exit -11) and the job failed, so the job
wants a HOME, empty or set; .ci/run makes one where it is missing. `make loop` took 6.0 minutes
in a new clone of 4d47b51 (a path with capitals,
an empty HOME, two cores beside CI). It printed the CI figures at tt_27C_1v80 and "Rows still
open: none", and exited 0. `make loop-whole` at tt_27C_1v80 took 18.4 minutes on fe5736a
(doc/loop_whole.md).

Crossing runs outside CI (ss devices at -40 C, ff devices at 125 C, and the passives' corners
against the transistors') are recorded in doc/crossing.md. They were made on 8cd19e1 with the
model bench of cd103be, on the ring before its hot gain was mended and before sq_qdiv was drawn,
and have not been repeated since.

## Running it

Two commands do everything on a fresh machine of this kind, including the Python packages:

| command | what it does |
|---|---|
| `make loop` | the main job: builds the netlists, the layouts of sq_qdiv and sq_vco and the co-simulation, runs the loop bench at tt_27C_1v80 through `signoff sim` (its settling run and its ten cycles of the whole loop on transistors, about 6 minutes), prints its figures and the rows still open, and writes `doc/lock_tt.png` |
| `make test` | builds everything from source (the netlists, the co-simulation, the layouts of sq_qdiv and sq_vco, the bring-up library and sq_logic through the stock OpenROAD flow, about 6.5 minutes in CI, the flow on two threads), runs pytest, then `signoff run` on signoff/sinquad.toml, signoff/sq_vco.toml and signoff/sq_qdiv.toml |

CI runs `.ci/run`, which calls `make test`. Outside CI, `make loop-whole CORNER=tt_27C_1v80`
runs the whole loop on transistors until it settles (18.4 minutes at tt on fe5736a,
doc/loop_whole.md), `make synth` maps the logic to the kit's cells, `make flow` takes it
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
In CI of be2cb92 signoff/sinquad.toml and signoff/sq_vco.toml ended SIGNOFF OPEN with their
open rows pending, and signoff/sq_qdiv.toml SIGNOFF PASS.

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
| layout/ | the drawing scripts of sq_qdiv and sq_vco and the script that plots a GDS |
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
| supply (benches/supply.py) | sq_bias, sq_ldo, sq_vco and sq_ckbuf on transistors with the extracted sq_vco and sq_qdiv, the band the search keeps near N0 = 9.37 at its lock point, VCTRL held by the precharged filter with the pump off, a 20 mV pp 10 MHz sine on VDD through 2 Ohm, 1.1 us to settle and ten sine periods judged | supply_jitter |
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
