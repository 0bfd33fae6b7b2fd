# sinquad datasheet

sinquad is a spread-spectrum quadrature clock for a 1 Gb/s quarter-rate serializer on SKY130 at
1.8 V +-5% and -40 to 125 C. A fractional-N ring PLL runs at 0.92 to 1.04 GHz from a 100 MHz
reference, and a Johnson divide-by-4 of two dynamic transmission-gate flip-flops gives the four
phases I, Q, IB and QB at 230 to 260 MHz with 50% duty cycle, one oscillator period apart. A
MASH 1-1 modulator sets the fractional ratio and spreads the clock down by 0.5% with a 32 kHz
triangle. The control logic starts the bias, regulator and oscillator, calibrates the band,
detects lock and loss of lock, and is set through an APB register block.

Figures in this document come from CI of 2aa0304 (a fresh clone, empty HOME, `bash .ci/run`
on eight cores) unless a row names another run. Its figures equal those of CI of 2cc5c6d,
from which the plots come, except temperature_hold, whose bench was mended between them, the
rows added since, and the loop's agreement rows, which moved in their fifth digit. Each says whether it comes from the
schematic with estimated wire loads, from the extracted layout (sq_qdiv only) or from the loop
model fitted to blocks measured at the same corner. Random jitter is an estimate from .noise
and the model.

## Features

- 0.92 to 1.04 GHz oscillator, N0 = 9.2 to 10.4 at 100 MHz with a 24-bit fraction
- four phases at a quarter of the oscillator, spacing set by the oscillator period, untrimmed
- 0.5% down-spread, 32 kHz triangle, started only once the loop is locked
- 64 switched-capacitor bands, chosen by a band search at start-up (7 trials)
- lock from reset in 22.5 to 22.6 us, band search included (model)
- loss-of-lock detection with a return to the search, and a restart after a lost reference
- regulated ring supply (PMOS-pass regulator) for supply rejection
- C bring-up library (sw/) with a Python bridge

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
 sq_logic (sky130_fd_sc_hd; REF, FB and PCLK domains)                       serializer load
   sequencer, band search, lock detector, MASH 1-1, triangle, APB registers
```

## Ports

The analog top is sq_core (spice/sq_core.spice). The logic's outputs drive its control pins.

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.8 V +-5% |
| REF | in | 100 MHz reference, from a pad receiver |
| EN_BIAS, EN_LDO, PFD_EN | in | start-up enables, from the logic |
| HOLD | in | ties VCTRL to VMID with the pump off, for the band search |
| QDIV_RSTB | in | resets the quadrature divider, active low |
| B5..B0 | in | band code, the frequency falls as the code rises |
| P2..P0 | in | divider word from the modulator, N = 8 + 4 P2 + 2 P1 + P0 |
| FB | out | divided clock, to the detector and the logic's clk_fb |
| I, Q, IB, QB | out | the four phases, each for 60 fF of gate and 30 fF of wire |
| VCTRL, VREG | analog | control voltage and regulated ring supply, for test only |

sq_logic (rtl/sq_logic.sv):

| port | direction | use |
|---|---|---|
| clk_ref, clk_fb, rst_n | in | reference, divided clock, asynchronous reset |
| pclk, psel, penable, pwrite, paddr[3:0], pwdata[15:0] | in | APB register access on the SoC's clock |
| prdata[15:0], pready | out | APB read data |
| p[2:0], band[5:0] | out | divider word (retimed by clk_fb), band code |
| en_bias, en_ldo, en_vco, pfd_en, hold, qdiv_rstb | out | start-up and search controls |
| lock, lol, cal_fail | out | status |

en_vco has no pin on sq_core, because the ring has no enable. The ring runs whenever the
regulator is on.

## Operation

After reset the analog blocks are off, HOLD is asserted and the quadrature divider is held in
reset. Setting CONTROL[0] starts the sequencer:

| state | value | what runs | leaves on |
|---|---|---|---|
| RESET | 0 | nothing | CONTROL[0] set |
| BIAS | 1 | sq_bias | 100 REF cycles |
| REGULATOR | 2 | sq_ldo | 512 REF cycles |
| OSCILLATOR | 3 | the ring, HOLD asserted, pump off | 100 REF cycles |
| SEARCH | 4 | band trials at VMID | the seventh trial, or cal_fail |
| ACQUIRE | 5 | the loop closed | lock, or back to SEARCH after 4096 REF cycles |
| LOCK | 6 | the loop, modulator at N0 | spread requested, or loss of lock |
| SPREAD | 7 | the loop with the triangle | spread cleared (to LOCK), or loss of lock |
| FAIL | 8 | nothing | CONTROL[0] cleared |

Clearing CONTROL[0] returns every state to RESET.

- The band search holds VCTRL at VMID with the pump off and counts FB against REF for each
  trial. Six trials make a binary search over the 64 bands, and a seventh measures the
  neighbouring band and keeps the nearer one. If the band kept misses the target by more
  than MISS_LIMIT, cal_fail is asserted and the sequencer goes to FAIL.
- Lock is asserted when the running difference of FB and REF counts stays within 1 for 512
  reference cycles, and loss of lock when it reaches 2. Loss of lock returns the sequencer to
  the search.
- With CONTROL[1] set, the triangle starts once the loop is locked. A spread requested before
  lock is held until then.
- A watchdog on FB sees REF divided by 16. If REF stops for 32 FB cycles, lol and REF lost
  are asserted, the detector is turned off and the sequencer returns to RESET. It starts
  again once REF returns. The register block runs on PCLK, so it stays readable without REF.
- With CONTROL[2] set, the search is skipped and BAND_OVERRIDE is used.

## Registers

APB on PCLK, 16-bit data, 4-bit word address. A write whose value does not fit its field is
refused and the register keeps its value. Writes reach the REF domain through a shadow copy and
a handshake. The channel and the band override are taken when the sequencer enters its search.

| address | name | bits | reset | use |
|---|---|---|---|---|
| 0x0 | CONTROL | [0] enable, [1] spread, [2] band override | 0 | |
| 0x1 | N_INT | [3:0] | 9 | integer part of N0, 9 to 13 |
| 0x2 | FRACTION_LOW | [15:0] | 0xB852 | fraction of N0 in 2^-24 |
| 0x3 | FRACTION_HIGH | [7:0] | 0x5E | with FRACTION_LOW, N0 = 9.37 at reset |
| 0x4 | BAND_OVERRIDE | [5:0] | 32 | band used while CONTROL[2] is set |
| 0x5 | MISS_LIMIT | [9:0] | 61 | miss of the kept band allowed by the search, in 1/1024 |
| 0x6 | BAND | [5:0], read only | 32 | band in use |
| 0x7 | STATUS | [0] lock, [1] lol, [2] cal_fail, [3] REF lost, [7:4] state, read only | 0 | |

The oscillator runs at N0 x 100 MHz, and the phases at a quarter of that. The specified range
is N0 = 9.2 to 10.4.

## Bring-up library

sw/sinquad.c is a C99 library built by `make sw` into build/sw/libsinquad.so and
libsinquad.a. The caller supplies the bus as read and write callbacks, and an optional pause
between polls. Every argument is checked before the first write, so a refused call changes no
register. sw/sinquad.py is a ctypes bridge for Python. sw/README.md lists the calls and the
values each accepts.

A typical start:

```c
sq_set_channel_hz(&bus, 1000000000);   /* N0 = 10.0 */
sq_set_spread(&bus, 5000);             /* held until lock */
sq_enable(&bus);
if (sq_wait_lock(&bus, 1000) != SQ_OK)
    /* SQ_ERROR_CAL_FAIL or SQ_ERROR_LOCK_TIMEOUT */;
```

| error | when |
|---|---|
| SQ_ERROR_CHANNEL | N0 outside 9.2 to 10.4, or a frequency outside 0.92 to 1.04 GHz |
| SQ_ERROR_BAND | a band above 63 |
| SQ_ERROR_SPREAD | a depth other than 0 or 5000 ppm, the triangle's own |
| SQ_ERROR_ENABLED | a channel or band change while CONTROL[0] is set |
| SQ_ERROR_NULL, SQ_ERROR_BUS, SQ_ERROR_POLLS | a null pointer, a failed access, a poll count of 0 |
| SQ_ERROR_DISABLED, SQ_ERROR_CAL_FAIL, SQ_ERROR_LOCK_TIMEOUT | from sq_wait_lock |


## Characteristics

The limits are the specification's, and own rows added by the design are marked. Temperature
rows give -40 / 125 C at each process corner. Every corner has its own supply
(tt_27C_1v80 at 1.80 V, ss_125C_1v71 at 1.71 V, ff_n40C_1v89 at 1.89 V).

| row | limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | view, run | status |
|---|---|---|---|---|---|---|
| osc_low, -40 / 125 C | at most 0.91 GHz | 0.753 / 0.839 | 0.779 / 0.842 | 0.741 / 0.843 | schematic, osc bench | met |
| osc_high, -40 / 125 C | at least 1.04 GHz | 1.182 / 1.109 | 1.128 / 1.046 | 1.166 / 1.087 | schematic, osc bench | met |
| osc_overlap, -40 / 125 C | at least 1% | 32.7 / 11.1 | 27.0 / 10.5 | 32.9 / 10.0 | schematic, osc bench | met |
| temperature_hold (own row), -40 / 125 C | at least 0% | 1.64 / 12.7 | 0.65 / 8.59 | -0.31 / 13.4 | schematic, osc bench | missed at ff, -40 C |
| gain_temperature (own row), runs at -40 / 125 C | at most 1.9 | 2.71 / 2.79 | 2.61 / 2.63 | 2.87 / 2.98 | schematic, osc bench | missed |
| range_margin_top (own row), -40 / 125 C | at least 2% | 13.7 / 6.64 | 8.48 / 0.56 | 12.1 / 4.55 | schematic, osc bench | missed at ss, 125 C |
| range_margin_bottom (own row), -40 / 125 C | at least 2% | 18.2 / 8.80 | 15.3 / 8.43 | 19.4 / 8.41 | schematic, osc bench | met |
| chain_speed (own row), -40 / 125 C | at least 1.3 | 1.55 / 1.55 | 1.46 / 1.55 | 1.55 / 1.55 | schematic with extracted sq_qdiv, osc bench | met |
| ref_spur, -40 / 125 C | at most -32 dBc | -68.4 / -71.6 | -71.3 / -73.5 | -65.9 / -69.2 | schematic, spur bench | met |
| loop_crossover_low (own row), -40 / 125 C | at least 1.125 MHz | 2.36 / 0.71 | 2.22 / 0.97 | 2.46 / 1.90 | schematic, model of the loop, spur bench | missed |
| loop_crossover_high (own row), -40 / 125 C | at most 1.875 MHz | 2.61 / 2.31 | 2.42 / 2.08 | 2.73 / 2.46 | the same | missed |
| loop_phase_margin (own row), -40 / 125 C | at least 50 deg | 45.6 / 45.8 | 44.7 / 43.9 | 48.6 / 48.6 | the same | missed |
| quad_i_q, mean -3 sigma / +3 sigma | -10 to 10 ps | -3.25 / 3.31 | | | extracted sq_qdiv, quad bench, 50 samples | met |
| quad_q_ib | -10 to 10 ps | -2.21 / 3.76 | | | the same | met |
| quad_ib_qb | -10 to 10 ps | -3.42 / 2.54 | | | the same | met |
| quad_qb_i | -10 to 10 ps | -3.50 / 2.77 | | | the same | met |
| supply_jitter, 20 mV pp at 10 MHz | at most 25 ps pp | | 14.2 | | schematic with extracted sq_qdiv, supply bench | met |
| jitter, 10 kHz to 50 MHz, spread off (estimate) | at most 25 ps rms | 21.9 | | | model with .noise of the blocks, model bench | met |
| jitter, stretch | at most 20 ps rms | 21.9 | | | the same | missed (stretch) |
| lock_time, band search included | at most 40 us | 22.6 | 22.5 | 22.6 | model, model bench | met |
| spread | 0.45 to 0.55% | 0.494 | 0.492 | 0.497 | model with the RTL's profile, model bench | met |
| spectral peak below the unspread peak, stretch | at least 12 dB | 14.3 | 14.3 | 14.4 | model, model bench | met |
| power | at most 25 mW | 11.9 | | | schematic with extracted sq_qdiv, and the routed logic, power bench | met |
| lock_tt, lock_corners | locked | 1 | 1 | 1 | schematic, loop bench (both runs) | met |
| agree_overshoot | at most 20% | 1.34 | 2.67 | 3.39 | settling run against the model, loop bench | met |
| agree_settling | at most 20% | 0.39 | 0.20 | 5.79 | the same | met |
| vctrl_agree (own row) | -30 to 30 mV | 11.4 | 14.8 | 8.0 | check run on transistors, loop bench | met |
| logic_failures, logic_cases | 0 of at least 6 | 0 of 20 | | | RTL around the model, logic bench | met |
| route_violations, drv_violations | 0 | 0, 0 | | | routed logic, flow bench | met |
| setup and hold slack, slow Liberty (ss_100C_1v60), 5% derate | at least 0 ns | 0.174, 0.274 | | | routed logic, flow bench | met |
| setup and hold slack, fast Liberty (ff_n40C_1v95), 5% derate | at least 0 ns | 1.981, 0.098 | | | routed logic, flow bench | met |
| qdiv_spacing (signoff/sq_qdiv.toml), mean +-3 sigma | -10 to 10 ps | -5.48 / 5.18 | | | extracted sq_qdiv alone, qdiv bench, 50 samples | met |

The slow Liberty of sky130_fd_sc_hd is at 1.60 V, below the specification's 1.71 V, so the slow
slack is on the safe side. The logic's slack rows are printed at tt_27C_1v80 because the flow
has its own corners. Lock time is the same at every corner within 0.1 us because the
sequencer's fixed waits take most of it.

## Loop

The loop is type II and third order. The pump and the filter are measured on transistors at
each corner, and the oscillator's gain comes from its tuning curves; the model bench fits the
sampled loop model to them. Figures from the model bench in the same CI run (schematic
blocks, model).

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| pump current up / down | 109.1 / 109.1 uA | 124.2 / 124.2 uA | 101.9 / 102.1 uA |
| R1, C1, C2 (res_high_po, cap_mim_m3_1) | 5.51 kOhm, 86.8 pF, 6.54 pF | 6.58 kOhm, 97.1 pF, 7.32 pF | 4.61 kOhm, 77.1 pF, 5.80 pF |
| VMID | 0.857 V | 0.815 V | 0.900 V |
| crossover, bands in use | 1.68 to 2.42 MHz | 0.97 to 2.09 MHz | 2.18 to 2.76 MHz |
| least phase margin | 46.3 deg | 43.6 deg | 48.4 deg |
| bias and regulator start-up | 4.58 us | 5.32 us | 3.94 us |
| ring's lag behind VCTRL | 5.3 ns | 7.1 ns | 4.1 ns |

The loop bench settles the loop from its corner's own lock point with a 1 ns phase error
(sq_pfd, sq_cp, sq_lf, sq_bias and sq_ldo on transistors, the oscillator and divider
behavioural, fitted at the corner), and runs ten reference cycles of the whole loop on
transistors with the modulator's RTL in ngspice.

| loop bench | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band in use at N0 = 9.37 | 18 | 3 | 39 |
| settled VCTRL, mean phase error | 0.813 V, -27.1 ps | 0.788 V, 8.5 ps | 0.879 V, -24.4 ps |
| overshoot, settling run / model | 39.8 / 40.3% | 36.9 / 36.0% | 47.3 / 48.9% |
| settling within 5%, settling run / model | 0.837 / 0.834 us | 0.912 / 0.914 us | 0.761 / 0.805 us |
| check run: count difference, modulator errors | 0, 0 | 0, 0 | 0, 0 |
| check run: phase gained over ten cycles, model fit | 804 ps, 1.6 ps rms | 534 ps, 3.4 ps rms | 1046 ps, 1.4 ps rms |

The spur bench measures the pump, the filter, the ring's lag and the curves of the bands in use
again at both temperature ends of every corner, and forms the crossover and phase margin of
each band in use at VMID and 5.3% either side (rows loop_crossover_low, loop_crossover_high and
loop_phase_margin above). At 125 C the pump runs 1.7 times its current at -40 C, while the
ring's gain at VMID falls 2.6 to 3.0 times (gain_temperature), so the crossover moves from 2.2
to 2.7 MHz cold to 0.7 to 2.5 MHz hot. Several hot bands do not reach 5.3% above their VMID
frequency inside 0.45 to 1.25 V, and those points are left out.

The crossover runs past the specification's 1.5 MHz bandwidth, and the least phase margin is
under 50 deg, because the ring's gain falls about 2.7 times from -40 to 125 C. The
phase step overshoots 37 to 47% as a result. The pump code per band and the PTAT share of
the pump current that would hold it are not built (see Not met).

The jitter estimate at tt_27C_1v80 and N0 = 9.21 (the model bench, schematic blocks, .noise of
each source) splits as follows. At N0 = 10.0, where the modulator is off, it is 12.0 ps.

| source | ps rms |
|---|---|
| MASH 1-1 quantisation | 17.9 |
| regulator (VREG noise) | 10.1 |
| ring's bias current | 7.2 |
| ring | 1.7 |
| pump | 0.7 |
| filter R1 | 0.3 |
| dividers (assumed) | 0.3 |
| reference (a -150 dBc/Hz floor, assumed) | 0.2 |
| total | 21.9 |

## Power

The power bench runs at tt_27C_1v80. sq_core is on transistors (sq_qdiv extracted), started at
the loop bench's own lock point and averaged over 20 reference cycles, with a meter on each
block's supply. The logic's figure is OpenSTA's report_power of the routed netlist and its
parasitics at the typical Liberty, with the activity of a gate-level run of that netlist in
Icarus around the loop model, locked and spreading (10.24 us in SPREAD). PCLK is taken at
40 MHz with the bus idle. The REF receiver and the buffers that carry P are bench parts and
take 0.014 mW, not counted.

| block | mW | share |
|---|---|---|
| sq_logic (REF, FB and PCLK domains) | 7.75 | 65.0% |
| sq_vco, at VREG | 1.14 | 9.6% |
| sq_ckbuf | 0.80 | 6.7% |
| sq_qdiv with the serializer load | 0.74 | 6.2% |
| sq_ldo, less what it delivers | 0.62 | 5.2% |
| sq_cp | 0.49 | 4.1% |
| sq_fbdiv | 0.18 | 1.5% |
| sq_bias | 0.17 | 1.4% |
| sq_pfd | 0.03 | 0.3% |
| total | 11.93 | |

The logic takes most of the power. Of its 7.75 mW, 3.36 mW is its clock trees, and most of the
rest is its 912 flip-flops (the flow's synthesis), nearly all clocked at about 100 MHz. The plan had 2.5 mW for it.

## Logic

sq_logic goes through the stock OpenROAD flow on sky130_fd_sc_hd (`make flow`, flow/),
repaired and timed at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5%
derate, and each corner is timed again alone on the routed database with its parasitics.

| figure | value |
|---|---|
| clocks | clk_ref 10 ns, clk_fb 4.8 ns (the ring's fastest, 1.644 GHz, over a divide of 8), pclk 10 ns, asynchronous to each other |
| cells (taps included) | 5387 |
| cell area, core area | 47723 um2, 116674 um2 (40.9%) |
| routing and DRV violations | 0, 0 |
| worst setup / hold slack, slow | 0.174 / 0.274 ns |
| worst setup / hold slack, fast | 1.981 / 0.098 ns |

The modulator, the triangle and the band search are pipelined in 4-bit carry segments to fit
the FB period at the slow corner. The modulator's P sequence is the MASH 1-1 sequence seven FB
edges late, and the divider sees seven divides of 8 as the pipeline fills when the loop closes.

## Area

Only sq_qdiv and the logic are drawn. The other blocks are schematics, so their area is given
as the summed area of their devices (`python3 benches/dev/device_area.py` on the netlists of
2cc5c6d), which a layout will exceed.

| block | area |
|---|---|
| sq_qdiv, drawn | 603 um2 (signoff/sq_qdiv.toml in the same CI run) |
| sq_logic, routed | 116674 um2 core, 119630 um2 die (flow bench) |
| sq_lf, MIM | 46449 um2 (C1 and C2) |
| sq_ldo, MOS capacitors and MIM | 54181 um2 of gate, 4748 um2 of MIM above it |
| sq_cp, MIM | 3200 um2 |
| sq_bias, sq_vco, sq_ckbuf, sq_fbdiv, sq_pfd, every device | 1181, 1706, 56, 19 and 12 um2 |

## Plots

| plot | what | run, view |
|---|---|---|
| doc/tuning_tt.png, doc/tuning_ss.png, doc/tuning_ff.png | the bands in use at -40 and 125 C | osc bench in CI of 2cc5c6d, schematic (`benches/osc.py --replot`) |
| doc/lock_tt.png | the settling run at tt_27C_1v80 | `make loop` on 2cc5c6d, behavioural oscillator and divider, other blocks schematic |
| doc/step_tt.png | phase step, settling run against the model | loop bench in CI of 2cc5c6d |
| doc/phase_noise_tt.png | phase noise at a phase by source, N0 = 9.21 (estimate) | model bench in CI of 2cc5c6d |
| doc/layout_qdiv.png | sq_qdiv | `make layout-png` |
| doc/layout_logic.png | the routed logic | the flow's final image in CI of 2cc5c6d (`make flow-png`) |

![tuning at tt](tuning_tt.png)

![lock at tt](lock_tt.png)

![phase noise by source](phase_noise_tt.png)

![sq_qdiv](layout_qdiv.png)

![routed logic](layout_logic.png)

## Not met

signoff/pending lists what is not met, with its reasons and best figures.

| item | best figure | limit |
|---|---|---|
| range_margin_top (own row) | 0.56% above 1.04 GHz at ss_125C_1v71, 125 C | 2% |
| temperature_hold (own row) | -0.31% at ff_n40C_1v89, -40 C | 0% |
| gain_temperature (own row) | 2.61 at best, 2.98 at worst (ff_n40C_1v89) | 1.9 |
| loop_crossover_low, loop_crossover_high (own rows) | 0.71 to 2.73 MHz | 1.125 to 1.875 MHz |
| loop_phase_margin (own row) | 43.9 deg at ss_125C_1v71, 125 C | 50 deg |
| jitter, stretch | 21.9 ps rms (estimate) | 20 ps |
| a band's VMID gain within the plan's window | 126 to 151 MHz/V hot, 353 to 405 MHz/V cold | +-8% |
| a band's VMID frequency, -40 to 125 C | falls by up to 3.8% | 2% |
| spacing mean with nominal devices | +1.38 / -1.44 ps at ss_125C_1v71 (supply bench) | 1 ps |

The last three are the plan's budgets rather than rows. temperature_hold was met in CI of
2cc5c6d only because the osc bench read the top of the other temperature end 1.3 to 2.3% fast
(note "Other temperature end read fast at the top of the control range"). The range's top,
temperature_hold and the loop's gain over temperature share one cause, the ring's gain at
125 C, where its switching devices rather than its bias current set its delay, and
doc/attempts.md records what was tried.

## Verification

CI of 2aa0304 on eight cores took 39.0 minutes, and its benches and faults printed 170.0
minutes of simulation. signoff/sinquad.toml ended SIGNOFF OPEN (28 of 34 rows; range_margin_top,
temperature_hold, gain_temperature and the three loop rows open and pending; faults 3 of 3
caught), and signoff/sq_qdiv.toml ended SIGNOFF PASS (DRC, LVS, extraction, qdiv_spacing and
the layout fault). Only SIGNOFF PASS is a sign-off. pytest ran 665 tests, among them the
bring-up library's unit tests and its five cocotb cases against the logic and the model.

Not run in CI: the whole loop on transistors until it settles (`make loop-whole`), the
crossing corners (doc/crossing.md, made before sq_qdiv was drawn), and the quad and qdiv
benches at ss and ff.
