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

This is the first closed loop: every analog block is a first-cut transistor schematic, and the
loop locks on transistors at the typical corner with the modulator's RTL running in ngspice.
Nothing is drawn yet, and most rows of the specification are still open (see
`signoff/pending`).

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

The figures below come from `signoff run signoff/sinquad.toml` in a fresh clone of this
revision (the CI run), on schematics with wire-load estimates. Nothing is drawn or extracted
yet, and no model figure exists yet. Every other row of the specification is open and listed,
with its reason, in `signoff/pending`.

| row | limit | result | run | source |
|---|---|---|---|---|
| lock_tt | locked = 1 at tt_27C_1v80 | 1: count difference 0 over 200 cycles, VCTRL mean 1.043 V moving 3.0 mV over the last 1 us, worst 16-cycle mean phase error -53 ps | loop bench, 2.6 us from a 0.92 ns phase error | schematic |
| lock_corners | locked = 1 at every corner | tt 1, ff_n40C_1v89 1 (VCTRL 0.957 V, -24 ps), ss_125C_1v71 0 (VCTRL 0.594 V and counts held, but -379 ps of mean phase error at 2.6 us) | loop bench | schematic |
| agree_overshoot, agree_settling | at most 20% | not measured, the model is not built yet | | |

In every loop run the divider's ratios, recovered from the FB intervals, equal the MASH 1-1
sequence of benches/mash.py (mash_errors = 0). The loop run took 264 to 315 s per
simulated microsecond at tt in two CI runs of the same netlists, which took 17.3 and 18.6 minutes
in all (doc/loop_timing.md). The lock transient of the tt
run is doc/lock_tt.png, and the tuning curves of the oscillator are doc/tuning_tt.png
(benches/dev/vco_tune.py, VREG held at 1.28 V).

## Running it

Two commands do everything on a fresh machine of this kind, including the Python packages:

| command | what it does |
|---|---|
| `make loop` | the main job: builds the netlists and the co-simulation, runs the closed loop on transistors at tt_27C_1v80 through `signoff sim`, prints its figures and writes `doc/lock_tt.png` |
| `make test` | builds everything from source, runs pytest, then `signoff run signoff/sinquad.toml` |

CI runs `.ci/run`, which calls `make test`.

The project needs these tools on the path: `signoff` (the project's sign-off command), ngspice
45 with XSPICE and d_cosim, xschem, Icarus Verilog, and Python 3.11 with numpy, scipy, control,
cocotb, pytest and matplotlib (installed by the make targets from PyPI). The SKY130 PDK is
expected under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off.
Today the run ends with SIGNOFF OPEN, because every row that is not met is on the pending list.

## Ports

sq_core is the top of the transistor deck (`spice/sq_core.spice`).

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.8 V +-5% |
| REF | in | 100 MHz reference, from a pad receiver |
| EN_BIAS, EN_LDO, PFD_EN | in | start-up enables |
| HOLD | in | ties VCTRL to VMID with the pump off, for band search |
| QDIV_RSTB | in | resets the quadrature divider, active low |
| B5..B0 | in | band code; the frequency falls as the code rises |
| P2..P0 | in | divider word from sq_mash11, N = 8 + 4 P2 + 2 P1 + P0 |
| FB | out | divided clock, to the PFD and the logic's clk_fb |
| I, Q, IB, QB | out | the four phases, each for 60 fF of gate and 30 fF of wire |
| VCTRL, VREG | analog | control and regulated supply, for test |

The plan's en_vco has no port yet, because the first-cut ring has no enable.

| cell | ports, in order |
|---|---|
| sq_bias | VDD VSS EN IB_CP IB_LDO IB_VCO VREF VMID |
| sq_ldo | VDD VSS EN VREF IB VREG |
| sq_vco | VREG VSS VCTRL IB B5 B4 B3 B2 B1 B0 OSC |
| sq_ckbuf | VDD VREG VSS OSC CK CKB CKFB |
| sq_qdiv | VDD VSS CK CKB RSTB I Q IB QB |
| sq_div23 | VDD VSS CKIN MODIN P CKOUT MODOUT |
| sq_fbdiv | VDD VSS CK P2 P1 P0 FB |
| sq_pfd | VDD VSS REF FB EN UP UPB DN DNB |
| sq_cp | VDD VSS UP UPB DN DNB IB HOLD VMID VCTRL |
| sq_lf | VCTRL VSS |

## First cuts

Every figure here is from the schematic at tt_27C_1v80 with wire-load estimates, in the
development decks under benches/dev/ named in each row (not signed off), unless the row says
otherwise. Limits are the plan's targets for each block.

| block | figure | first cut | target | met | run |
|---|---|---|---|---|---|
| sq_vco | bank span at VMID | 2.85 (1.178 to 0.413 GHz) | at least 2.8 | yes | vco_tune.py |
| sq_vco | tuning per band over VCTRL 0.45 to 1.25 V | 11.7 to 22.8% | at least 8% | yes | vco_tune.py |
| sq_vco | tuning above VMID, worst band | 4.38% (band 0) | at least 4% | yes | vco_tune.py |
| sq_vco | worst adjacent band step | 8.3% at bands 31 to 32, where B5 switches; 2.65% elsewhere | at most 3% | no | vco_tune.py |
| sq_vco | K_vco at VMID | 147 to 224 MHz/V | 100 to 150 MHz/V | no | vco_tune.py |
| sq_ldo | rejection VDD to VREG at 10 MHz | 41.6 dB (tt), 30.4 dB (ss_125C_1v71) | at least 30 dB | yes | bias_ldo.spice, bias_ldo_ss.spice |
| sq_ldo | VREG, headroom at 1.71 V | 1.38 V (tt); 1.49 V and 0.22 V (ss_125C_1v71) | 1.3 V, 0.3 V | no | bias_ldo.spice, bias_ldo_ss.spice |
| sq_bias, sq_ldo | cold start, VREG within 1% | 3.04 us | before the 5 us search | yes | bias_ldo_start.spice |
| sq_lf | R1, C1, C2 | 5.5 kOhm, 86.8 pF, 6.5 pF | re-derived from K_vco | | from K_vco of vco_tune.py |
| loop | crossover and phase margin, K_vco 193 MHz/V, 98.6 uA, N 9.37 | 1.60 MHz, 59.7 deg | 0.9 to 2.2 MHz, at least 50 deg | yes | model/openloop.py, a hand model |
| sq_cp | up/down mismatch, VCTRL 0.45 to 1.25 V, three corners | at most 0.96% | at most 2% | yes | pfd_cp_dc.spice |
| sq_cp | off-leakage | at most 0.44 nA (ss_125C_1v71, HOLD high) | at most 1 nA | yes | pfd_cp_dc.spice, pfd_cp_hold.spice |
| sq_cp | power | 0.44 mW | 0.2 mW | no | pfd_cp_dc.spice |
| sq_pfd | reset pulse, tt, ss_125C_1v71 and ff_n40C_1v89 | 417, 553 and 315 ps | at least 150 ps | yes | pfd_cp_pfd.spice |
| sq_pfd | UP/UPB and DN/DNB skew | under 2 ps (tt), up to 9.4 ps (ss_125C_1v71) | a few ps | no | pfd_cp_pfd.spice |
| sq_div23 | highest count, cell alone | 3.9 GHz | 2.2 GHz | yes | div23_fmax.spice |
| sq_fbdiv | changing P at 2.2 GHz, ss_125C_1v71 | wrong periods | right | no | div_random.spice |
| sq_qdiv | spacing, nominal | 999.3 to 1000.8 ps | 1000 ps | | qdiv_tt.spice |
| sq_qdiv | duty cycle | 50.4% | 50% | | qdiv_tt.spice |
| sq_vco | band 14 at -40 C and 125 C, VREG held at 1.28 V | 0.882 to 0.998 GHz and 0.825 to 0.908 GHz | one band holds 0.937 GHz over temperature | no | a copy of vco_tt.spice at both temperatures |

The weak figures are written down in doc/notes/, each with its cause and its fix or the fix
still to make. The ring draws 0.8 mA, well under its 2.5 mW budget, and the regulator has a
loop gain of only a few, so VREG follows the ring's current (doc/notes/ldo_light_load.md).

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, netlisted by `make netlist` into build/ |
| spice/ | hand-written parents, sq_fbdiv and sq_core |
| rtl/, tb/ | sq_mash11, its co-simulation top and its Icarus testbench |
| benches/ | the loop bench and its measurements; benches/dev/ holds development decks that nothing signs off |
| tests/ | pytest for the measurements and the modulator |
| signoff/ | the configuration, the copied limits and the pending list |
| doc/ | design review, loop timing, plots and the notes on design failures |

The schematics were first laid out from device lists by short drafting scripts, which were not
kept. They are maintained as xschem sources, and no file in the repository is generated from
another except what the Makefile writes into build/.
