# sinquad datasheet

sinquad is a spread-spectrum quadrature clock for a 1 Gb/s quarter-rate serializer on SKY130 at
1.8 V +-5% and -40 to 125 C. A fractional-N ring PLL runs at 0.92 to 1.04 GHz from a 100 MHz
reference, and a Johnson divide-by-4 of two dynamic transmission-gate flip-flops gives the four
phases I, Q, IB and QB at 230 to 260 MHz with 50% duty cycle, one oscillator period apart. A
MASH 1-1 modulator sets the fractional ratio and spreads the clock down by 0.5% with a 32 kHz
triangle. The control logic starts the bias, regulator and oscillator, calibrates the band,
sets the pump code of the band it keeps, detects lock and loss of lock, and is set through an
APB register block.

Figures in this document come from CI of 9ba777e (a fresh clone, HOME unset, `bash .ci/run` on
eight cores) unless a row names another run. Each says whether it comes from the extracted
layout (sq_vco and sq_qdiv, capacitance only), from the schematic with estimated wire loads (the
other analog blocks), from the routed logic or from the loop model fitted to blocks measured at
the same corner. Random jitter is an estimate from .noise and the model.

## Features

- 0.92 to 1.04 GHz oscillator, N0 = 9.2 to 10.4 at 100 MHz with a 24-bit fraction
- four phases at a quarter of the oscillator, spacing set by the oscillator period, untrimmed
- 0.5% down-spread, 32 kHz triangle, started only once the loop is locked
- 64 switched-capacitor bands, chosen by a band search at start-up (7 trials)
- pump current from a PTAT reference over R1's own resistor type, in four codes set by quarter
  of the bank from a register table
- lock from reset in 22.5 to 22.6 us, band search included (model)
- loss-of-lock detection with a return to the search, and a restart after a lost reference
- regulated ring supply (PMOS-pass regulator) for supply rejection
- C bring-up library (sw/) with a Python bridge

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
 sq_logic (sky130_fd_sc_hd; REF, FB and PCLK domains)                       serializer load
   sequencer, band search, pump table, lock detector, MASH 1-1, triangle, APB registers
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
| PC1, PC0 | in | pump code, the pump carries 6 + 2 PC1 + PC0 units of its reference |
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
| pc[1:0] | out | pump code, to PC1 and PC0 |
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
- When the search keeps its band, pc takes that band's code from PUMP_TABLE. The pump is off
  through the trials, so pc does not follow them, and it stays still while the loop runs
  whatever is written to the table meanwhile.
- Lock is asserted when the running difference of FB and REF counts stays within 1 for 512
  reference cycles, and loss of lock when it reaches 2. Loss of lock returns the sequencer to
  the search.
- With CONTROL[1] set, the triangle starts once the loop is locked. A spread requested before
  lock is held until then.
- A watchdog on FB sees REF divided by 16. If REF stops for 32 FB cycles, lol and REF lost
  are asserted, the detector is turned off and the sequencer returns to RESET. It starts
  again once REF returns. The register block runs on PCLK, so it stays readable without REF.
- With CONTROL[2] set, the search is skipped and BAND_OVERRIDE is used, with its pump code
  from the table.

## Registers

APB on PCLK, 16-bit data, 4-bit word address. A write whose value does not fit its field is
refused and the register keeps its value. Writes reach the REF domain through a shadow copy and
a handshake. The channel and the band override are taken when the sequencer enters its search,
and the pump table when the search keeps its band.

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
| 0x8 | PUMP_TABLE | [1:0] bands 0 to 15, [3:2] 16 to 31, [5:4] 32 to 47, [7:6] 48 to 63 | 0x55 | pump code of each quarter of the bank, code 1 everywhere at reset |

The oscillator runs at N0 x 100 MHz, and the phases at a quarter of that. The specified range
is N0 = 9.2 to 10.4.

## Bring-up library

sw/sinquad.c is a C99 library built by `make sw` into build/sw/libsinquad.so and
libsinquad.a. The caller supplies the bus as read and write callbacks, and an optional pause
between polls. Every argument is checked before the first write, so a refused call changes no
register. sw/sinquad.py is a ctypes bridge for Python, with set_pump_table() and pump_table()
for the table and a PumpCodeError for a bad code. sw/README.md lists the calls and the values
each accepts.

A typical start:

```c
sq_set_channel_hz(&bus, 1000000000);   /* N0 = 10.0 */
sq_set_spread(&bus, 5000);             /* held until lock */
sq_enable(&bus);
if (sq_wait_lock(&bus, 1000) != SQ_OK)
    /* SQ_ERROR_CAL_FAIL or SQ_ERROR_LOCK_TIMEOUT */;
```

sq_set_pump_table() writes the four codes of PUMP_TABLE (codes[0] for bands 0 to 15 up to
codes[3] for bands 48 to 63), and sq_get_pump_table() reads them back. Like the channel and the
band, the table is refused while CONTROL[0] is set.

| error | when |
|---|---|
| SQ_ERROR_CHANNEL | N0 outside 9.2 to 10.4, or a frequency outside 0.92 to 1.04 GHz |
| SQ_ERROR_BAND | a band above 63 |
| SQ_ERROR_SPREAD | a depth other than 0 or 5000 ppm, the triangle's own |
| SQ_ERROR_PUMP_CODE (11) | a pump code above 3 |
| SQ_ERROR_ENABLED | a channel, band or pump table change while CONTROL[0] is set |
| SQ_ERROR_NULL, SQ_ERROR_BUS, SQ_ERROR_POLLS | a null pointer, a failed access, a poll count of 0 |
| SQ_ERROR_DISABLED, SQ_ERROR_CAL_FAIL, SQ_ERROR_LOCK_TIMEOUT | from sq_wait_lock |

## Characteristics

The limits are the specification's, and own rows added by the design are marked. Temperature
rows give -40 / 125 C at each process corner. Every corner has its own supply
(tt_27C_1v80 at 1.80 V, ss_125C_1v71 at 1.71 V, ff_n40C_1v89 at 1.89 V). Every row is met in
this run except the jitter's stretch goal and the own row frac_spur. The own row startup_vreg
is run outside CI by `make startup`.

| row | limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | view, run | status |
|---|---|---|---|---|---|---|
| osc_low, -40 / 125 C | at most 0.91 GHz | 0.641 / 0.710 | 0.662 / 0.731 | 0.636 / 0.769 | extracted sq_vco, osc bench | met |
| osc_high, -40 / 125 C | at least 1.04 GHz | 1.296 / 1.189 | 1.153 / 1.146 | 1.261 / 1.174 | extracted sq_vco, osc bench | met |
| osc_overlap, -40 / 125 C | at least 1% | 68.2 / 41.7 | 71.6 / 41.0 | 68.3 / 41.6 | extracted sq_vco, osc bench | met |
| temperature_hold (own row), -40 / 125 C | at least 0% | 14.7 / 12.9 | 9.73 / 10.5 | 15.4 / 11.3 | extracted sq_vco, osc bench | met |
| gain_temperature (own row), runs at -40 / 125 C | at most 1.9 | 1.51 / 1.57 | 1.54 / 1.59 | 1.53 / 1.53 | extracted sq_vco, osc bench | met |
| range_margin_top (own row), -40 / 125 C | at least 2% | 24.6 / 14.3 | 10.9 / 10.1 | 21.2 / 12.9 | extracted sq_vco, osc bench | met |
| range_margin_bottom (own row), -40 / 125 C | at least 2% | 30.3 / 22.8 | 28.0 / 20.5 | 30.8 / 16.4 | extracted sq_vco, osc bench | met |
| chain_speed (own row), -40 / 125 C | at least 1.3 | 1.38 / 1.38 | 1.38 / 1.38 | 1.38 / 1.38 | extracted sq_vco and sq_qdiv, osc bench, a lower bound from two runs | met |
| ref_spur, -40 / 125 C | at most -32 dBc | -65.7 / -64.9 | -69.4 / -67.8 | -63.4 / -61.7 | extracted sq_vco, spur bench | met |
| loop_crossover_low (own row), -40 / 125 C | at least 1.125 MHz | 1.30 / 1.40 | 1.40 / 1.41 | 1.22 / 1.35 | extracted sq_vco, model of the loop, spur bench | met |
| loop_crossover_high (own row), -40 / 125 C | at most 1.875 MHz | 1.59 / 1.62 | 1.54 / 1.58 | 1.69 / 1.48 | the same | met |
| loop_phase_margin (own row), -40 / 125 C | at least 50 deg | 62.1 / 61.0 | 63.2 / 60.7 | 58.8 / 59.8 | the same | met |
| quad_i_q, mean -3 sigma / +3 sigma | -10 to 10 ps | -3.13 / 3.13 | | | extracted sq_qdiv, quad bench, 50 samples | met |
| quad_q_ib | -10 to 10 ps | -2.39 / 3.86 | | | the same | met |
| quad_ib_qb | -10 to 10 ps | -2.97 / 2.78 | | | the same | met |
| quad_qb_i | -10 to 10 ps | -3.47 / 2.18 | | | the same | met |
| supply_jitter, 20 mV pp at 10 MHz | at most 25 ps pp | | 18.5 | | extracted sq_vco and sq_qdiv, supply bench | met |
| jitter, 10 kHz to 50 MHz, spread off (estimate), worst channel | at most 25 ps rms | 23.95 | | | model with .noise of the blocks and the pump's curve under the MASH pattern, model bench | met |
| jitter, stretch | at most 20 ps rms | 23.95 | | | the same | missed (stretch) |
| frac_spur (own row), worst channel | at most -40 dBc | -25.3 | | | the same | missed |
| lock_time, band search included | at most 40 us | 22.5 | 22.6 | 22.5 | model, model bench | met |
| spread | 0.45 to 0.55% | 0.495 | 0.495 | 0.495 | model with the RTL's profile, model bench | met |
| spectral peak below the unspread peak, stretch | at least 12 dB | 14.2 | 14.3 | 14.2 | model, model bench | met |
| power | at most 25 mW | 13.6 | | | extracted sq_vco and sq_qdiv, and the routed logic, power bench | met |
| lock_tt, lock_corners | locked | 1 | 1 | 1 | extracted sq_vco, loop bench (both runs) | met |
| agree_overshoot | at most 20% | 2.69 | 3.12 | 2.49 | settling run against the model, loop bench | met |
| agree_settling | at most 20% | 1.31 | 2.00 | 1.28 | the same | met |
| vctrl_agree (own row) | -30 to 30 mV | 11.1 | 13.8 | 8.2 | check run on transistors, loop bench | met |
| startup_vreg (own row), VREG - VREF 12 us after a cold start, bands 0 / 63 | -20 to 20 mV | -1.24 / -1.30 | -0.47 / -0.61 | -1.81 / -1.83 | schematic ring with extracted sq_qdiv, `make startup` on e0285ee (doc/startup.md), not in CI and not run on the drawn ring | met outside CI on the schematic ring, pending |
| logic_failures, logic_cases | 0 of at least 6 | 0 of 24 | | | RTL around the model, logic bench | met |
| route_violations, drv_violations | 0 | 0, 0 | | | routed logic, flow bench | met |
| setup and hold slack, slow Liberty (ss_100C_1v60), 5% derate | at least 0 ns | 0.181, 0.287 | | | routed logic, flow bench | met |
| setup and hold slack, fast Liberty (ff_n40C_1v95), 5% derate | at least 0 ns | 1.989, 0.106 | | | the same | met |
| qdiv_spacing (signoff/sq_qdiv.toml), mean +-3 sigma | -10 to 10 ps | -5.48 / 5.18 | | | extracted sq_qdiv alone, qdiv bench, 50 samples | met |
| vco_range (signoff/sq_vco.toml), -40 / 125 C | at least 0% | 42.3 / 35.7 | 10.4 / 10.6 | 30.9 / 16.5 | extracted sq_vco alone, vco bench | met |

The kit has no 125 C Liberty of sky130_fd_sc_hd. Its slow files are at 100 C or -40 C, so the
flow's slow corner is ss_100C_1v60, and the logic is never timed between 100 and 125 C. Slow
devices are slower hot at 1.60 V, so the slack at 125 C is below the 0.181 ns printed, by an
amount that no run here measures. The 1.60 V supply lies 110 mV below the specification's
1.71 V and slows every cell, which covers part of that loss, but not a known part. Hold is
taken at the fast corner and is not affected. The logic's slack rows are printed at tt_27C_1v80 because the flow has its own
corners. Lock time is the same at every corner within 0.1 us because the sequencer's fixed
waits take most of it.

## Oscillator

Each osc run measures three gain bands in use (the fastest, the slowest and the one between)
at its own temperature end, then the same bands at the other temperature end and its VMID. gain_temperature is
each band's VMID gain at -40 C over its VMID gain at 125 C.

| corner | run at | gain bands | VMID gain at -40 C, MHz/V | VMID gain at 125 C, MHz/V | ratio |
|---|---|---|---|---|---|
| tt_27C_1v80 | -40 C | 11, 18, 24 | 702, 663, 638 | 465, 442, 424 | 1.51, 1.50, 1.51 |
| tt_27C_1v80 | 125 C | 17, 25, 32 | 681, 640, 607 | 435, 413, 403 | 1.57, 1.55, 1.51 |
| ss_125C_1v71 | -40 C | 0 | 684 | 445 | 1.54 |
| ss_125C_1v71 | 125 C | 0, 4, 7 | 690, 666, 645 | 433, 421, 412 | 1.59, 1.58, 1.57 |
| ff_n40C_1v89 | -40 C | 43, 53, 63 | 638, 611, 594 | 436, 416, 389 | 1.46, 1.47, 1.53 |
| ff_n40C_1v89 | 125 C | 53, 58, 63 | 617, 597, 584 | 403, 396, 391 | 1.53, 1.51, 1.49 |

The drawn ring tunes about 30% below and 20% above a band's VMID frequency at -40 C and 20% and
12 to 15% at 125 C, so one band covers most of the range and the bank is coarse against corners
and temperature. At ss_125C_1v71 and -40 C band 0 alone covers 0.92 to 1.04 GHz, and the osc
bench pairs it with band 1 for the overlap. A band's VMID frequency rises with temperature by
+3.2% (band 0) to +12.1% (band 63) at tt_27C_1v80 (benches/dev/vco_bend.py on the extraction of
e5107ce). Its VMID gain falls 1.46 to 1.59 times from -40 to 125 C.

The clock chain (sq_ckbuf, the extracted sq_qdiv and sq_fbdiv) counted right at every
frequency it ran, up to 1.378 times the fastest band's top at VCTRL 1.25 V at every corner and
end (2.55 GHz at ff_n40C_1v89 and -40 C, where band 0 reaches 1.854 GHz).

## Loop

The loop is type II and third order. The pump and the filter are measured on transistors at
each corner, and the oscillator's gain comes from its tuning curves. The model bench fits the
sampled loop model to them at each corner's own temperature (extracted sq_vco and sq_qdiv,
schematic blocks, model).

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| pump current up / down, code 1 | 29.7 / 29.7 uA | 33.1 / 33.1 uA | 27.6 / 27.6 uA |
| R1, C1, C2 (res_high_po, cap_mim_m3_1) | 5.16 kOhm, 86.8 pF, 3.73 pF | 6.17 kOhm, 97.1 pF, 4.18 pF | 4.32 kOhm, 77.1 pF, 3.31 pF |
| VMID | 0.857 V | 0.815 V | 0.900 V |
| bands in use | 15 to 27 | 0 to 6 | 43 to 60 |
| bias and regulator start-up | 4.58 us | 5.33 us | 3.94 us |
| ring's lag behind VCTRL | 4.2 ns | 5.5 ns | 3.6 ns |

### Charge pump and filter

sq_cp's up and down currents are (6 + code) units, with code = 2 PC1 + PC0. A unit is half of
IB_CP, because sq_cp's reference diode MP0 is two units wide for the drawn ring's gain (note
"Pump halved for the drawn ring's gain"). IB_CP is VT ln 8 over R40 in sq_bias, a res_high_po_1p41 of the same type and width as R1 (26.7 um long
against R1's 21.2 um), so Icp x R1 depends only on temperature and ratios. The reset table puts every band at code 1, which leaves
software one step down and two up for a quarter of the bank.

| code | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| units, half of IB_CP each | 6 | 7 | 8 | 9 |
| Icp at tt_27C_1v80 and 27 C | about 25.5 uA | 29.7 uA | about 34.0 uA | about 38.2 uA |

Code 1 is the model bench's figure, and the others are scaled from it by their units.

The spur bench measures the pump at code 1 and R1 at both temperature ends of every corner:

| corner | Icp at -40 / 125 C | R1 at -40 / 125 C | Icp x R1 at -40 / 125 C | Icp, 125 C over -40 C | Icp x R1, 125 C over -40 C |
|---|---|---|---|---|---|
| tt_27C_1v80 | 23.6 / 37.5 uA | 5.02 / 5.46 kOhm | 118.3 / 204.7 mV | 1.59 | 1.73 |
| ss_125C_1v71 | 20.8 / 33.1 uA | 5.67 / 6.17 kOhm | 117.7 / 204.2 mV | 1.59 | 1.73 |
| ff_n40C_1v89 | 27.6 / 43.6 uA | 4.32 / 4.70 kOhm | 119.0 / 204.7 mV | 1.58 | 1.72 |

Icp x R1 spreads 1.1% over the corners at -40 C and 0.2% at 125 C. It rises 1.72 to 1.73
times from -40 to 125 C, close to the ring's fall in gain of 1.46 to 1.59 times, so the
crossover holds over temperature.

sq_lf is R1 = 5.16 kOhm (res_high_po_1p41, 21.2 um long), C1 = 86.9 pF (twelve 60 x 60 um
cap_mim_m3_1) in series, and C2 = 3.7 pF (43 x 43 um) across them. R1 and C2 were re-derived
with model/filter_design.py for the ring whose hot gain holds (note "Loop filter and pump for
the ring whose hot gain holds"), and kept for the drawn ring, whose higher gain the halved pump
takes out.

### Crossover and phase margin

The spur bench forms the crossover and phase margin of every band in use at VMID and 5.3%
either side of its VMID frequency, with the pump, the filter, the ring's lag and the bands'
curves measured at the same corner and temperature end. Every point was in reach and every
band used code 1.

| corner, end | bands in use | least crossover | greatest crossover | least phase margin |
|---|---|---|---|---|
| tt_27C_1v80, -40 C | 11 to 22 | 1.30 MHz, band 17 at -5.3% | 1.59 MHz, band 21 at +5.3% | 62.1 deg |
| tt_27C_1v80, 125 C | 17 to 31 | 1.40 MHz, band 28 at -5.3% | 1.62 MHz, band 31 at +5.3% | 61.0 deg |
| ss_125C_1v71, -40 C | 0 | 1.40 MHz, band 0 at VMID | 1.54 MHz, band 0 at +5.3% | 63.2 deg |
| ss_125C_1v71, 125 C | 0 to 6 | 1.41 MHz, band 1 at VMID | 1.58 MHz, band 5 at +5.3% | 60.7 deg |
| ff_n40C_1v89, -40 C | 43 to 60 | 1.22 MHz, band 59 at -5.3% | 1.69 MHz, band 58 at +5.3% | 58.8 deg |
| ff_n40C_1v89, 125 C | 53 to 63 | 1.35 MHz, band 55 at -5.3% | 1.48 MHz, band 56 at +5.3% | 59.8 deg |

The model bench gives its own figures at each corner's temperature from its blocks:

| corner | bands in use | least crossover | greatest crossover | least phase margin |
|---|---|---|---|---|
| tt_27C_1v80 | 15 to 27 | 1.15 MHz, band 21 at +5.3% | 1.52 MHz, band 20 at -5.3% | 61.4 deg |
| ss_125C_1v71 | 0 to 6 | 1.41 MHz, band 0 at VMID | 1.57 MHz, band 5 at +5.3% | 60.8 deg |
| ff_n40C_1v89 | 43 to 60 | 1.03 MHz, band 55 at +5.3% | 1.39 MHz, band 49 at -5.3% | 56.9 deg |

The model bench's pump, filter and lag equal the spur bench's at the same temperature within
0.5%, so where the two differ it is in the curves. The model bench measures three bands in use
and gives the others the nearest one's shape (doc/model.md), where the spur bench measures
every band in use. At ff_n40C_1v89 and -40 C, with 18 bands in use, its least crossover,
1.03 MHz, is 0.19 MHz below the spur bench's, which measures every band. The rows are the spur
bench's.

### Phase step

The loop bench settles the loop from its corner's own lock point with FB about 0.9 ns late
(sq_pfd, sq_cp, sq_lf, sq_bias and sq_ldo on transistors, the oscillator and divider
behavioural, fitted at the corner), and runs ten reference cycles of the whole loop on
transistors with the modulator's RTL in ngspice.

The check run starts on frequency: a pre-run with the detector off measures the ring's own
frequency and trims the preset VCTRL along the band's curve, by 9.4, 13.3 and 6.0 mV (tt, ss
and ff).

| loop bench | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band in use at N0 = 9.37, pump code | 25, 1 | 4, 1 | 57, 1 |
| settled VCTRL, mean phase error | 0.855 V, -20.4 ps | 0.810 V, -11.3 ps | 0.887 V, 10.3 ps |
| overshoot, settling run / model | 32.4 / 33.3% | 26.2 / 27.0% | 39.8 / 40.8% |
| settling within 5%, settling run / model | 1.043 / 1.057 us | 1.169 / 1.145 us | 0.974 / 0.961 us |
| check run: count difference, modulator errors | 0, 0 | 0, 0 | 0, 0 |
| check run: phase gained over ten cycles, model fit | 436 ps, 6.8 ps rms | 452 ps, 5.8 ps rms | 393 ps, 7.5 ps rms |

The model bench's own 1 ns step at N0 = 9.37 overshoots 27.3, 21.9 and 33.8% and settles in
1.13, 1.20 and 1.04 us (tt, ss and ff, code 1, model without the regulator's sag). The whole
loop on transistors until it settles (doc/loop_whole.md) was run on the schematic ring and not
on the drawn one.

### Jitter

The jitter estimate at tt_27C_1v80 (the model bench, .noise of each source on the extracted ring
and the schematic blocks, the ring's noise from band 27) splits as follows. At N0 = 10.0 the
modulator is off.

| source | N0 = 9.21, ps rms | N0 = 10.0, ps rms |
|---|---|---|
| MASH 1-1 quantisation | 12.9 | 0 |
| regulator (VREG noise) | 14.0 | 13.2 |
| ring's bias | 13.0 | 12.8 |
| ring | 1.7 | 1.7 |
| pump | 1.1 | 0.8 |
| filter R1 | 0.9 | 0.9 |
| dividers (assumed) | 0.2 | 0.2 |
| reference (a -150 dBc/Hz floor, assumed) | 0.1 | 0.1 |
| total | 23.2 | 18.5 |

Against the schematic ring the bias term rose from 11.0 ps and the regulator's from 13.5 ps,
because the drawn ring's gain is 1.5 to 2 times higher. With the converter at its first current
the bias term was 14.5 ps (attempt 6 in doc/attempts.md). The MASH term fell from 14.6 ps with
the halved pump's crossover.

The jitter row is taken at the worst channel of a time-domain loop over 304 channels of 9.2 to
10.4: the 0.01 steps, and every sixteenth and third with its neighbours 0.0005 to 0.005 away.
The loop uses the pump's charge curve measured under the MASH pattern (doc/pump_pattern.md).
Its MASH share comes from that loop and the other sources from the table's noise model in the
channel's own band. The worst channel is N0 = 9.25, with 23.95 ps, of which 14.3 ps is the
MASH. The margin to the specification's 25 ps is 1.05 ps. With the pump's straight line in
place of its curve the same loop's worst MASH share is 14.29 ps, at the same channel. N0 = 9.375
takes 6.8 ps (model/channels.py run by hand on the blocks of the model bench in CI of 618b7b9,
the pump's straight line).

sq_mash11 starts each run with acc1 at 9/16 and acc2 at 1/4 of the modulus, acc1 at 0 for an
integer channel. From a zero start, 3/8 repeats every 16 cycles with a line at 6.25 MHz. That
start gave a MASH share of 19.0 ps at N0 = 9.375 and about 26.9 ps in all (note "MASH 1-1 lines
at the eighths").

The same loop gives the fractional spurs. The largest is -25.3 dBc, a line at 6.25 MHz at
N0 = 9.25. MASH 1-1 without dither runs a short pattern at a fraction of 1/4, and the loop passes
its lowest line. The pump's straight line gives the same figure, so the pump is not the cause
(note "MASH 1-1 lines at simple fractions"). The own row of -40 dBc is missed.

## Power

The power bench runs at tt_27C_1v80. sq_core is on transistors (sq_qdiv and sq_vco extracted), started at
the loop bench's own lock point in band 25 and averaged over 20 reference cycles, with a meter
on each block's supply. The logic's figure is OpenSTA's report_power of the routed netlist and
its parasitics at the typical Liberty, with the activity of a gate-level run of that netlist in
Icarus around the loop model, locked and spreading (10.24 us in SPREAD). PCLK is taken at
40 MHz with the bus idle. The REF receiver and the buffers that carry P and PC are bench parts
and take 0.014 mW, not counted.

| block | mW | share |
|---|---|---|
| sq_logic (REF, FB and PCLK domains) | 8.48 | 62.3% |
| sq_vco, at VREG | 2.06 | 15.2% |
| sq_ldo, less what it delivers | 0.90 | 6.6% |
| sq_ckbuf | 0.79 | 5.8% |
| sq_qdiv with the serializer load | 0.73 | 5.4% |
| sq_bias | 0.22 | 1.6% |
| sq_cp, code 1 | 0.19 | 1.4% |
| sq_fbdiv | 0.18 | 1.3% |
| sq_pfd | 0.03 | 0.3% |
| total | 13.60 | |

The logic takes most of the power. Of its 8.48 mW, 3.76 mW is its clock trees, and most of the
rest is its flip-flops (984 in the flow), nearly all clocked at about 100 MHz. The plan
had 2.5 mW for it. The drawn ring draws 2.06 mW against 1.39 mW for the schematic ring, because
it was sized for its wire, and the halved pump takes 0.19 mW at code 1.

## Logic

sq_logic goes through the stock OpenROAD flow on sky130_fd_sc_hd (`make flow`, flow/),
repaired and timed at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5%
derate, and each corner is timed again alone on the routed database with its parasitics.

| figure | value |
|---|---|
| clocks | clk_ref 10 ns, clk_fb 4.8 ns (1.644 GHz over a divide of 8), pclk 10 ns, asynchronous to each other |
| p[2:0] to sq_fbdiv | 2.0 ns of output delay on clk_fb, so p is at the port 2.6 ns after clk_fb reaches the registers (4.8 - 2.0 - 0.2 ns of uncertainty) |
| flip-flops | 984 |
| cells (taps included) | 5532 |
| cell area, core area | 49893 um2, 122197 um2 (40.8%) |
| routing and DRV violations | 0, 0 |
| worst setup / hold slack, slow | 0.181 / 0.287 ns |
| worst setup / hold slack, fast | 1.989 / 0.106 ns |

The modulator, the triangle and the band search are pipelined in 4-bit carry segments to fit
the FB period at the slow corner. The modulator's P sequence is the MASH 1-1 sequence seven FB
edges late, and the divider sees seven divides of 8 as the pipeline fills when the loop closes.
The modulator starts from acc1 = 9/16 and acc2 = 1/4 of the modulus, acc1 = 0 when the fraction
is 0, and model/mash.py gives the same sequence.

sq_fbdiv takes the word p through sq_pret's latches, which close when ck3 falls, a fixed
number of ring periods after the FB edge, and fewest in a divide-by-8 cycle. They do not close
a fixed time before the next FB edge. So p must reach sq_fbdiv's P pins within that count of
ring periods after FB in every cycle, the divide-by-8 cycle included. clk_fb's 4.8 ns period with
the 2.0 ns output delay is what keeps p early: it holds p at the port to 2.6 ns after clk_fb
reaches the registers, and the clock tree's latency after the FB edge and the wire to sq_fbdiv
add to that. An integrator must not relax clk_fb to FB's 10 ns period in lock and keep the
output delay: p could then reach the port 7.8 ns after clk_fb reaches the registers, and
nothing would keep it inside the divide-by-8 cycle's count.

clk_fb's 4.8 ns was taken from band 0's top at ff_n40C_1v89 on the ring before its hot gain
was mended. The drawn ring's band 0 reaches 1.854 GHz there at VCTRL 1.25 V and -40 C (osc
bench on the extracted sq_vco), which over a divide of 8 is 4.31 ns, so the logic has not yet been timed at the
fastest FB that the present ring can give.

## Area

Only sq_qdiv, sq_vco and the logic are drawn. The other blocks are schematics, so their area is given
as the summed area of their devices (`python3 benches/dev/device_area.py` on the netlists of
b5df667), which a layout will exceed.

| block | area |
|---|---|
| sq_qdiv, drawn | 603 um2 (signoff/sq_qdiv.toml in the same CI run) |
| sq_vco, drawn | 6427 um2 (signoff/sq_vco.toml on e5107ce; 5146 um2 at the first cut's sizes) |
| sq_logic, routed | 118711 um2 core, 121846 um2 die (flow bench) |
| sq_lf, MIM | 45049 um2 (C1 and C2) |
| sq_ldo, MOS capacitors and MIM | 54197 um2 of gate, 4748 um2 of MIM above it |
| sq_cp | 3200 um2 of MIM, 275 um2 of gate |
| sq_bias, every device | 1953 um2 (1440 of gate, 400 of MIM, 114 of resistor) |
| sq_ckbuf, sq_fbdiv, sq_pfd, every device | 56, 19 and 12 um2 |

## Plots

| plot | what | run, view |
|---|---|---|
| doc/tuning_tt.png, doc/tuning_ss.png, doc/tuning_ff.png | the bands in use at -40 and 125 C | osc bench in CI of b5df667, extracted sq_vco (`benches/osc.py --replot` on the runs' curves.json, reduced to 128 colours) |
| doc/lock_tt.png | the settling run at tt_27C_1v80 | `make loop` on c2a906c, behavioural oscillator and divider fitted to the extracted ring, other blocks schematic |
| doc/step_tt.png | phase step, settling run against the model | loop bench in CI of b5df667 |
| doc/phase_noise_tt.png | phase noise at a phase by source, N0 = 9.21 (estimate) | model bench in CI of b5df667 |
| doc/layout_qdiv.png | sq_qdiv | `make layout-png` |
| doc/layout_vco.png | sq_vco | `make layout-vco-png` on e5107ce |
| doc/layout_logic.png | the routed logic | the flow's final image of the RTL of 7df7c03, from `make flow` and `make flow-png` in the work tree |

![tuning at tt](tuning_tt.png)

![lock at tt](lock_tt.png)

![phase step at tt](step_tt.png)

![phase noise by source](phase_noise_tt.png)

![sq_qdiv](layout_qdiv.png)

![sq_vco](layout_vco.png)

![routed logic](layout_logic.png)

## Not met

Every row of signoff/sinquad.toml from the specification is met, and vco_range, the
specification's range on the drawn ring alone in signoff/sq_vco.toml, is met at every corner.
Of the own rows, frac_spur is missed and startup_vreg is not run in CI. signoff/pending lists
them with the plan's budgets and parts that are not met or not built, with their reasons.

| item | best figure | plan or limit |
|---|---|---|
| frac_spur (own row) | -25.3 dBc at N0 = 9.25, a line at 6.25 MHz (model bench on 7df7c03) | at most -40 dBc |
| startup_vreg (own row) | not run in CI; within 2 mV at every corner in bands 0 and 63 by `make startup` on the schematic ring (doc/startup.md), not run on the drawn ring | -20 to 20 mV |
| jitter, stretch | 23.95 ps rms at the worst channel, N0 = 9.25 (estimate, model bench on 7df7c03) | 20 ps |
| vco_gain_window, a band's gain 5.3% from its VMID frequency | 0.85 of its VMID gain at 125 C, 5.3% above | at least 0.85 |
| vco_temp_drift, a band's VMID frequency from -40 to 125 C | rises by up to 12.1% (band 63, tt_27C_1v80) | 2% |
| quad_mean, spacing mean with nominal devices | about +1.4 / -1.5 ps (Q to IB, QB to I) at ss_125C_1v71 (supply bench) | 1 ps |
| pump_code_measured | one code a quarter of the bank from a table set at design | a code per band from the search's measured gain |
| pump_code_n0 | not built | a pump code from N0 |
| loop_whole_ci | CI runs the settling run and the check run | the whole loop on transistors at every corner |
| clk_fb_period | the flow times clk_fb at 4.8 ns, from an earlier ring | the drawn ring's band 0 top, 4.31 ns over a divide of 8 |
| startup_lock_time | the model's lock time counts sq_ldo's start-up into a resistor stand-in, 3.9 to 5.3 us | the cold start's own time |
| startup_fault | no fault guards the cold start, since its row does not run in CI | a fault that removes what holds sq_ldo's one state |

The loop rows, which judge every band in use with its pump, are met with the gain window at its
bound. The whole loop on transistors settled at tt_27C_1v80 in 18.4 minutes on the schematic
ring (doc/loop_whole.md), and has not been run on the drawn ring.

## Verification

CI of 9ba777e on eight cores took 54.5 minutes, and its benches and faults printed 217.3
minutes of simulation, past the 180 that lets CI land on two cores (README, CI time).
signoff/sinquad.toml ended SIGNOFF OPEN (34 of 36 rows met, startup_vreg
and frac_spur open and pending, faults 3 of 3 caught), and signoff/sq_vco.toml and
signoff/sq_qdiv.toml ended SIGNOFF PASS (DRC, LVS, extraction, their rows and their layout
faults). pytest ran 897 tests, among them the bring-up library's unit tests and its six cocotb
cases against the logic and the model.

| fault | what it plants | caught by |
|---|---|---|
| cp_reference_width | sq_cp's reference diode MP0 drawn ten times wide | jitter, 66.9 ps at tt_27C_1v80, worst channel |
| lf_zero_resistor | sq_lf's R1 drawn at a tenth of its length | jitter, 51.8 ps at tt_27C_1v80, worst channel |
| watchdog_ref2 | the REF watchdog toggling on every REF edge instead of every eighth | logic_failures, 2 |
| qdiv_ck_strap_via (sq_qdiv) | the via of each CK strap left out | LVS |
| vco_switch_bit_line (sq_vco) | the gates of bank switches XMB2 and XMB0 landed on bit lines B3 and B1 | LVS |

Not run in CI: the cold start (`make startup`, doc/startup.md), the pump under 2000 cycles of
the pattern (`make pattern`, doc/pump_pattern.md), the whole loop on transistors until it
settles (`make loop-whole`, run at tt only), the crossing corners (doc/crossing.md, made on an earlier ring before sq_qdiv was
drawn), and the quad and qdiv benches at ss and ff. The cold start, the pattern runs and the
whole loop were run on the schematic ring and have not been run on the drawn one.
