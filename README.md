# sinquad

sinquad is a spread-spectrum quadrature transmit clock for a 1 Gb/s quarter-rate serializer on
SKY130 at 1.8 V. A fractional-N ring PLL runs at 0.92 to 1.04 GHz from a 100 MHz reference, and
a Johnson divide-by-4 of two dynamic transmission-gate flip-flops gives the four phases I, Q, IB
and QB at 230 to 260 MHz, one oscillator period apart. A MASH 1-1 modulator sets the fractional
ratio and will spread the clock down by 0.5% with a 32 kHz triangle.

The phases come from a shift register and not from a delay line, so their spacing is the
oscillator period and needs no second loop. Every clock buffer sits before the flip-flops, so
buffer mismatch is common to all four phases (Gao et al., "Advantages of Shift Registers Over
DLLs for Flexible Low Jitter Multiphase Clock Generation", sections III and IV; Dutta et al.,
"Flip-Flops for Accurate Multiphase Clocking: Transmission Gate Versus Current Mode Logic",
section II-A).

Every analog block but sq_qdiv is a transistor schematic with wire-load estimates. sq_qdiv is
drawn in Magic by one Tcl script (layout/sq_qdiv.tcl), matches its schematic in netgen, and
every bench that holds it simulates its capacitance extraction. The control logic (sq_logic) starts the bias, regulator and oscillator, searches for the
band, detects lock and loss of lock, and runs the modulator and the spread. A sampled loop model
is fitted to the blocks at each corner. At every corner the loop bench settles the loop in
ngspice with the detector, pump, filter, bias and regulator on transistors and a behavioural
oscillator and divider fitted at that corner, and runs ten reference cycles of the whole loop on
transistors with the modulator's RTL inside ngspice; the whole loop on transistors until it
settles is a make target outside CI. Rows of the specification that are not met yet stand in
`signoff/pending`, each with its best figure.

## Block diagram

```
 REF 100 MHz --> sq_pfd --UP/DN--> sq_cp ---VCTRL---+--- sq_lf (R1 + C1 in parallel with C2)
                   ^                 ^ HOLD, VMID    |
                   | FB              |               v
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

Every figure below is from `signoff run` in CI of 2aa0304 (a fresh clone in a folder with
capitals, an empty HOME, `bash .ci/run` on eight cores). Its figures equal those of CI of
2cc5c6d except temperature_hold, whose bench was mended between them, the rows added since,
and the loop's agreement rows, which moved in their fifth digit. Transistor figures come from the
schematic with wire-load estimates, except sq_qdiv, which every bench simulates as extracted
from its layout (capacitance only). Model figures come from the model fitted to blocks measured
at each corner. doc/datasheet.md gives every row at every corner and temperature end with its
run, the loop's figures, power by block, the logic's timing and the plots.

| row | limit | worst figure | where | view | status |
|---|---|---|---|---|---|
| osc_low | at most 0.91 GHz | 0.843 GHz | ff_n40C_1v89, 125 C | schematic | met |
| osc_high | at least 1.04 GHz | 1.046 GHz | ss_125C_1v71, 125 C | schematic | met |
| osc_overlap | at least 1% | 10.0% | ff_n40C_1v89, 125 C | schematic | met |
| temperature_hold (own row) | at least 0% | -0.31% | ff_n40C_1v89, -40 C | schematic | missed, pending |
| gain_temperature (own row) | at most 1.9 | 2.98 | ff_n40C_1v89, run at 125 C | schematic | missed, pending |
| range_margin_top (own row) | at least 2% | 0.56% | ss_125C_1v71, 125 C | schematic | missed, pending |
| range_margin_bottom (own row) | at least 2% | 8.41% | ff_n40C_1v89, 125 C | schematic | met |
| chain_speed (own row) | at least 1.3 | 1.46 | ss_125C_1v71, -40 C | schematic, extracted sq_qdiv | met |
| ref_spur | at most -32 dBc | -65.9 dBc | ff_n40C_1v89, -40 C | schematic | met |
| loop_crossover_low, loop_crossover_high (own rows) | 1.125 to 1.875 MHz | 0.71, 2.73 MHz | band 17 at tt_27C_1v80, 125 C; band 40 at ff_n40C_1v89, -40 C | schematic, loop model | missed, pending |
| loop_phase_margin (own row) | at least 50 deg | 43.9 deg | ss_125C_1v71, 125 C | schematic, loop model | missed, pending |
| quad_i_q, quad_q_ib, quad_ib_qb, quad_qb_i (mean +-3 sigma, 50 samples) | -10 to 10 ps | 3.76 ps (Q to IB) | tt_27C_1v80 | extracted sq_qdiv | met |
| supply_jitter | at most 25 ps pp | 14.2 ps | ss_125C_1v71 | schematic, extracted sq_qdiv | met |
| jitter (estimate) | at most 25 ps rms (stretch 20) | 21.9 ps | tt_27C_1v80 | model | met, stretch missed |
| lock_time | at most 40 us | 22.6 us | ff_n40C_1v89 | model | met |
| spread | 0.45 to 0.55% | 0.492% | ss_125C_1v71 | model | met |
| spectral peak (stretch) | at least 12 dB | 14.3 dB | ss_125C_1v71 | model | met |
| power | at most 25 mW | 11.9 mW | tt_27C_1v80 | schematic, extracted sq_qdiv, routed logic | met |
| lock_tt, lock_corners | locked | 1 | every corner | schematic, both loop runs | met |
| agree_overshoot, agree_settling | at most 20% | 3.39%, 5.79% | ff_n40C_1v89 | settling run against the model | met |
| vctrl_agree (own row) | -30 to 30 mV | 14.8 mV | ss_125C_1v71 | check run on transistors | met |
| logic_failures, logic_cases | 0 failures, at least 6 cases | 0 of 20 | | RTL around the model | met |
| route_violations, drv_violations | 0 | 0, 0 | | routed logic | met |
| setup_slow, hold_slow (ss_100C_1v60, 5% derate) | at least 0 ns | 0.174, 0.274 ns | | routed logic | met |
| setup_fast, hold_fast (ff_n40C_1v95, 5% derate) | at least 0 ns | 1.981, 0.098 ns | | routed logic | met |
| qdiv_spacing (signoff/sq_qdiv.toml) | -10 to 10 ps | -5.48 ps | tt_27C_1v80 | extracted sq_qdiv | met |

signoff/sinquad.toml ends SIGNOFF OPEN, because range_margin_top, temperature_hold,
gain_temperature and the three loop rows are missed (they stand in `signoff/pending` with their
best figures; range_margin_top has three recorded attempts), and signoff/sq_qdiv.toml ends
SIGNOFF PASS (DRC, LVS, extraction, qdiv_spacing and the layout fault). The slow Liberty of the logic is at
1.60 V, below the specification's 1.71 V, so its slack is on the safe side.

The model's crossover at each corner's own temperature runs from 0.97 MHz (ss_125C_1v71) to
2.76 MHz (ff_n40C_1v89), with 43.6 deg of phase margin at least (ss), and the spur bench, which
measures the pump and the ring at both temperature ends, gives 0.71 to 2.73 MHz and 43.9 deg,
against the plan's 1.125 to 1.875 MHz and 50 deg, because the ring's gain falls 2.6 to 3.0
times from -40 to 125 C while the pump rises 1.7 times. The phase step overshoots 37 to 47% at the loop's lock
points. The pump code per band and the PTAT share of the pump that would hold the loop's gain
are not built. The jitter estimate at tt splits into 17.9 ps from the MASH, 10.1 ps from the
regulator, 7.2 ps from the ring's bias and 1.7 ps from the ring itself (N0 = 9.21). At
N0 = 10.0 it is 12.0 ps.

The settling run counts FB against REF over its last 2 us, and its divider's ratios equal the
MASH 1-1 sequence of model/mash.py. The check run starts the whole loop on transistors at its
own lock point with FB about 0.9 ns late, and over ten reference cycles its FB edges follow the
modulator's sequence and gain 534 to 1046 ps of phase. The model, started where the check run
started and fitted to its ten FB edges, gives the VCTRL at which the transistor ring reaches
the target, which vctrl_agree compares with the osc bench's curve. Against the whole loop on
transistors, the last such runs in CI (79b6687) re-compared with the model of cd103be give
12.0, 15.6 and 8.7% in overshoot and 1.0, 1.7 and 0.5% in settling (note "sq_vco followed
VCTRL 10 to 16 ns late"); that comparison is not a CI figure.

## Range and clock chain

The osc bench prints how far the bands in use reach beyond each end of the range, below
0.92 GHz at VCTRL 0.45 V and above 1.04 GHz at 1.25 V. It then searches the highest frequency at
which the clock chain counts right: a sine of the ring's full VREG swing drives sq_ckbuf, which
clocks the extracted sq_qdiv with the serializer load and sq_fbdiv, whose ratio a stand-in for
the logic moves through every value from 8 to 15 and two MASH 1-1 channels. The search starts
at 1.3 times band 0's frequency at VCTRL 1.25 V and steps by 6%, at most three times
(benches/chain_speed.py). At band 0's top the ring swings from rail to rail of VREG, with edges
a little faster than the sine's (one run of the oscillator deck at ss_125C_1v71 and -40 C,
schematic, while sizing). The figures below are from the osc bench in CI of 2cc5c6d, schematic
with the extracted sq_qdiv.

| corner, temperature | band 0 at 1.25 V | highest counted right | over band 0 |
|---|---|---|---|
| tt_27C_1v80, -40 C | 1.380 GHz | at least 2.137 GHz | at least 1.55 |
| tt_27C_1v80, 125 C | 1.211 GHz | at least 1.875 GHz | at least 1.55 |
| ss_125C_1v71, -40 C | 1.128 GHz | 1.648 GHz | 1.46 |
| ss_125C_1v71, 125 C | 1.046 GHz | at least 1.619 GHz | at least 1.55 |
| ff_n40C_1v89, -40 C | 1.644 GHz | at least 2.546 GHz | at least 1.55 |
| ff_n40C_1v89, 125 C | 1.403 GHz | at least 2.172 GHz | at least 1.55 |

At ss_125C_1v71 and -40 C the extracted sq_qdiv is the first to miss, at 1.747 GHz, where every
I period is wrong while CK and CKFB still count right. sq_ckbuf reached this only once its
crossing latch was removed (doc/notes/ckbuf_latch_speed.md).

The range's top holds 0.56% at ss_125C_1v71 and 125 C against the plan's 2% (the same run). There the bands in
use are the bank's fastest, and the hot ring is slowed by its switching devices, so more
starving current lifts the hot top little and the cold bands a lot. Every ring change tried so
far that lifted the top cut temperature_hold at a cold end (doc/notes/vco_top_margin.md,
doc/attempts.md), so range_margin_top stands in `signoff/pending` until the ring's hot gain is
mended.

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

| figure | value | run (sq_qdiv extracted, every other block schematic) |
|---|---|---|
| area | 603 um2 | signoff/sq_qdiv.toml, CI of 26282d8 |
| wiring capacitance | 142.0 fF | the same run (pex) |
| spacing mean of the 50 samples, I-Q, Q-IB, IB-QB, QB-I | 0.03, 0.78, -0.44, -0.37 ps | quad bench at tt_27C_1v80, CI of 2cc5c6d |
| spacing sigma of the 50 samples | 1.09, 1.00, 0.99, 1.04 ps | the same |
| duty cycle, mean of the 50 samples | 49.40 to 49.43% | the same |
| spacing error with nominal devices, Q-IB and QB-I | +1.38, -1.44 ps | supply bench at ss_125C_1v71, CI of 2cc5c6d |
| VREG, headroom at the sine's low, rejection at 10 MHz | 1.241 V, 0.455 V, 38.3 dB | the same |
| rejection to the ring's bias current at 10 MHz | 44.9 dB | the same |
| supply jitter, its 10 MHz part | 14.2 ps pp, 12.3 to 12.7 ps pp | the same |

The layout fault (tests/faults/qdiv_ck_strap_via.patch, the via of each CK strap left out) is
caught by LVS. With nominal devices IB and QB come about 1.4 ps late at ss_125C_1v71, against
the plan's 1 ps for a spacing's mean; the quad rows hold it, and it stands in `signoff/pending`
as quad_mean.

## CI time

| bench | minutes a run in CI of 2aa0304, eight cores |
|---|---|
| osc | 7.5 to 10.9, with the chain-speed search and the other end's gain |
| spur | 4.2 to 5.7, with the loop's margins |
| model | 4.4 to 7.4 |
| logic | 0.8 |
| loop | 5.4 to 6.6 a corner |
| quad | about 0.16 a sample, 50 samples at tt |
| supply | 16.2 (ss_125C_1v71) |
| power | 4.8 (tt), 3.0 of it the loop's presets |
| flow | reads the reports only; `make flow` took 6 minutes on two threads before it |
| qdiv (signoff/sq_qdiv.toml) | 4.4 for 50 samples at tt |

CI of 2aa0304 took 39.0 minutes on eight cores in a fresh clone; `make loop` ran beside it on
two cores for its first 6.4 minutes. The minutes that its benches and faults print add up to
170.0 (osc 56.1, spur 29.5, loop 17.8, model 17.7, supply 16.2, quad 7.8, power 4.8, qdiv 4.4,
logic 0.8, faults 14.9), under the 180 that lets CI land on two cores, with 10.0 to spare. CI
was last run on two cores on 81d098c, before the flow, power, gain-ratio and loop-margin
additions (64.7 minutes for 125.5 printed minutes, doc/loop_timing.md). Scaled by the printed
minutes and with the flow's 6 minutes, a two-core run of 2aa0304 should take about 94
minutes, an estimate that was not run. CI of 2cc5c6d, before the gain ratio and the loop
margins, took 33.7 minutes with 131.0 printed. The faults were caught: the pump's reference
diode drawn ten times wide, the loop filter's R1 drawn at a tenth, the REF watchdog toggling on
every REF edge instead of every eighth, and the missing CK strap vias in sq_qdiv (LVS).

`make loop`, the main job, took 4.9 minutes in a fresh clone of 2cc5c6d in a folder with
capitals and an empty HOME, with nothing else running, and 6.4 minutes in a fresh clone of
2aa0304 beside that CI run. Each printed the same figures as CI at tt_27C_1v80 and "Rows still
open: none", exited 0 and wrote doc/lock_tt.png (the plot is from 2cc5c6d).

Crossing runs outside CI (ss devices at -40 C, ff devices at 125 C, and the passives' corners
against the transistors') on the present ring are recorded in doc/crossing.md: every row that
they judge is met (schematic, `make -j4 crossing` on 8cd19e1 with the model bench of cd103be),
and the model's phase margin falls to 40.1 deg with ff devices at -40 C and high passives.
These runs were made before sq_qdiv was drawn.

## Running it

Two commands do everything on a fresh machine of this kind, including the Python packages:

| command | what it does |
|---|---|
| `make loop` | the main job: builds the netlists and the co-simulation, runs the loop bench at tt_27C_1v80 through `signoff sim` (its settling run and its ten cycles of the whole loop on transistors, about 5 minutes), prints its figures and the rows still open, and writes `doc/lock_tt.png` |
| `make test` | builds everything from source (the netlists, the co-simulation, sq_qdiv's layout, the bring-up library and sq_logic through the stock OpenROAD flow, about 12 minutes on two threads), runs pytest, then `signoff run` on signoff/sinquad.toml and signoff/sq_qdiv.toml |

CI runs `.ci/run`, which calls `make test`. Outside CI, `make loop-whole CORNER=ss_125C_1v71`
runs the whole loop on transistors until it settles (36 to 39 minutes a corner in CI), `make synth` maps the logic to the
kit's cells, `make flow` takes it through the stock OpenROAD flow into build/flow, `make sw` builds the bring-up library, `make layout` draws sq_qdiv into build/layout (`make layout-png` also writes
doc/layout_qdiv.png from it), `make -j2 crossing` runs the crossing corners (doc/crossing.md), and `make
logic-bench` runs the logic's cases without signoff. A deck run by hand needs signoff's ngspice
start-up lines in a .spiceinit in its folder (doc/notes/ngspice_outside_signoff.md).

The project needs these tools on the path: `signoff` (the project's sign-off command), ngspice
45 with XSPICE and d_cosim, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys with read_slang,
OpenROAD with OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME` (/opt/orfs/flow if unset), gcc
(installed by .ci/run from Debian's packages where it is missing), and Python 3.11 with numpy, scipy, control,
cocotb, pytest and matplotlib (installed by the make targets from PyPI). The SKY130 PDK is
expected under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off.
In CI of 2aa0304 signoff/sinquad.toml ended SIGNOFF OPEN, with every row that failed on the
pending list, and signoff/sq_qdiv.toml ended SIGNOFF PASS.

## Datasheet

doc/datasheet.md gives the ports of sq_core and sq_logic, the register map, the operating
states, the bring-up library's use, every row's figure at every corner with its run and view,
power by block, area and the rows not met.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, netlisted by `make netlist` into build/ |
| spice/ | hand-written parents, sq_fbdiv and sq_core |
| layout/ | the drawing script of sq_qdiv and the script that plots its GDS |
| rtl/ | sq_logic and its blocks, sq_mash11 and the co-simulation top |
| flow/ | the stock OpenROAD flow's configuration, SDC and run script for sq_logic |
| sw/ | the C bring-up library and its ctypes bridge (sw/README.md) |
| tb/ | the logic's cocotb cases around the model, its Icarus reset test, synthesis, the lock-time run, the bring-up library's cases and the logic's activity run for power |
| model/ | the sampled loop model, the MASH 1-1 reference, the spread and the noise sources |
| benches/ | signoff's command benches (osc, spur, model, logic, loop, quad, supply, power, flow and qdiv) and their measurements; benches/dev/ holds development decks that nothing signs off |
| tests/ | pytest for every measurement, the model and the logic, and the planted faults under tests/faults/ |
| signoff/ | the two configurations (sinquad.toml of kind models, sq_qdiv.toml of kind analog), the copied limits and the pending list |
| doc/ | datasheet, design review, loop model, loop timing, plots and the notes on design failures (doc/notes/) |

| bench | what it runs | rows |
|---|---|---|
| osc (benches/osc.py) | sq_bias, sq_ldo, sq_vco and sq_ckbuf with the dividers as load, the bands that cover 0.91 to 1.04 GHz found by a search, at both temperature ends, each gain band's VMID gain at the other end too, and the clock chain's speed | osc_low, osc_high, osc_overlap, temperature_hold, range_margin_top, range_margin_bottom, chain_speed, gain_temperature |
| spur (benches/spur.py) | sq_pfd, sq_cp and sq_lf in lock with the MASH edge pattern at N0 = 9.37, and the oscillator's gain; then the pump, the filter, the ring's lag and the curves of the bands in use at its temperature end, and the crossover and phase margin of each band in use | ref_spur, loop_crossover_low, loop_crossover_high, loop_phase_margin |
| model (benches/model.py) | every block measured at its corner, then the loop model, the RTL's spread and the lock-time run | jitter, lock_time, spread |
| logic (benches/logic.py) | every cocotb case of sq_logic around the model, and the reset test | logic_failures, logic_cases |
| loop (benches/transistor_loop.py) | presets measured at its corner, then two runs in place of the whole loop: the settling run (sq_pfd, sq_cp, sq_lf, sq_bias and sq_ldo on transistors, the oscillator and dividers behavioural, fitted at the corner, benches/settling.py) against the model, and ten reference cycles of the whole loop on transistors with sq_mash11 in d_cosim, which must count right and correct the right way | lock_tt, lock_corners, agree_overshoot, agree_settling, vctrl_agree |
| quad (benches/quad.py) | sq_ckbuf driving the extracted sq_qdiv and the serializer load (an inverter of 29 sc_hd fingers, 58 fF of gate, and 30 fF of wire a phase), OSC from a kit inverter on VREG of sq_bias and sq_ldo, one mismatch sample a run | quad_i_q, quad_q_ib, quad_ib_qb, quad_qb_i |
| supply (benches/supply.py) | sq_bias, sq_ldo, sq_vco and sq_ckbuf on transistors with the extracted sq_qdiv, the band the search keeps near N0 = 9.37 at its lock point, VCTRL held by the precharged filter with the pump off, a 20 mV pp 10 MHz sine on VDD through 2 Ohm, 1.1 us to settle and ten sine periods judged | supply_jitter |
| power (benches/power.py) | at tt_27C_1v80, the loop bench's presets, then sq_core on transistors started at its own lock point with a 0 V meter on each block's supply, 20 reference cycles averaged; the routed netlist of sq_logic in Icarus (the kit's functional cell models) around the loop model from a cold start into SPREAD, and OpenSTA's report_power on its VCD with the routed parasitics at the typical Liberty | power |
| flow (benches/flow.py) | reads the stock flow's reports of the routed sq_logic (`make flow` writes them before sign-off) | route_violations, drv_violations, setup_slow, hold_slow, setup_fast, hold_fast |
| qdiv (benches/qdiv.py, signoff/sq_qdiv.toml) | the extracted sq_qdiv alone, clocked by kit clock inverters (clkinv_4 then clkinv_8 on each side) from a differential source with 100 ps edges, with the serializer load | qdiv_spacing |

`make synth` maps sq_logic to sky130_fd_sc_hd with Yosys (read_slang) and fails on any latch.
The schematics were first laid out from device lists by short drafting scripts, which were not
kept. They are maintained as xschem sources, and no file in the repository is generated from
another except what the Makefile writes into build/ and the plots in doc/: doc/layout_qdiv.png
is written by `make layout-png` (layout/plot.py), doc/layout_logic.png by `make flow-png`
(flow/plot.py, from the flow's own final image), and the others name their runs in
doc/datasheet.md.
