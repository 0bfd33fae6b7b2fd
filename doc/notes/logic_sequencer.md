# Control logic: sequencer, band search, lock detector and registers

## Design

sq_logic is synthesisable SystemVerilog in three clock domains. The sequencer, band search and
lock detector run on REF, the modulator, the triangle and the watchdog on FB, and the APB
registers on PCLK, so that they stay readable when REF is lost.

| module | clock | function |
|---|---|---|
| sq_regs | PCLK, REF | APB registers, configuration and status handshakes |
| sq_seq | REF | start-up sequence, waits in REF cycles |
| sq_bandsearch | REF | seven-trial band search at a divide of 15 |
| sq_lockdet | REF, FB | FB count crossing, running difference D, REF watchdog, lol |
| sq_tri | FB | triangle down-spread of the channel word |
| sq_mash11 | FB | MASH 1-1, unchanged |

Words cross domains in three ways:

- Configuration moves from PCLK to REF as a shadow copy with a toggle request and acknowledge
  through two-flop synchronisers. Status moves back the same way as a snapshot, a few REF and
  PCLK cycles old (about 120 ns with the bench's 40 MHz PCLK).
- The FB edge count crosses as a 4-bit Gray code, and the REF side takes the difference of
  successive samples.
- The channel word is taken into the REF domain on entry to the search and stays still while
  the modulator runs, so the FB domain reads it without a handshake. Only single bits (run,
  spread) cross to FB, through two flops.

Every domain has its own reset synchroniser, asserted at once and released on two edges of its
own clock. The registers therefore ignore writes for two PCLK edges after rst_n rises.

## Sequencer

| code | state | outputs on | leaves for |
|---|---|---|---|
| 0 | RESET | hold | BIAS when enabled |
| 1 | BIAS | en_bias | REGULATOR after 100 cycles |
| 2 | REGULATOR | en_ldo | OSCILLATOR after 512 cycles (5.12 us) |
| 3 | OSCILLATOR | en_vco | SEARCH after 100 cycles |
| 4 | SEARCH | qdiv_rstb, hold, p = 7 | ACQUIRE, or FAIL on cal_fail |
| 5 | ACQUIRE | pfd_en, modulator | LOCK on lock, SEARCH after 4096 cycles |
| 6 | LOCK | lock | SPREAD if enabled, SEARCH on a slip |
| 7 | SPREAD | lock, triangle | LOCK when spread is cleared, SEARCH on a slip |
| 8 | FAIL | cal_fail, hold | RESET when enable is cleared |

Outputs are accumulated: each state keeps those of the states above it, except that hold falls
in ACQUIRE, LOCK and SPREAD. Clearing enable returns every state to RESET. The channel and the
band override are taken on entry to SEARCH, so a new channel is applied by clearing and setting
enable. The watchdog's request resets the sequencer asynchronously (below).

The modulator leaves reset one FB edge before its p is passed to the divider, so the divider
goes from 15 straight to the first MASH ratio and never sees the reset value p = 0. With the
spread off its p sequence equals model/mash.py bit for bit (checked in every cold start).

## Band search

VCTRL is held at VMID with the pump off and the divider at 15. Each trial waits 8 cycles and
counts FB edges over 128 REF cycles. The error 15 x count x 2^17 - N0 x 2^24 needs no division.
Six trials make a binary search from band 32, keeping a bit when the trial is fast. The seventh
trial measures the neighbour of the sixth on the side of the target, and the band with the
smaller error is kept. cal_fail is raised when that error exceeds the MISS_LIMIT share of N0.
The limit's product is formed one bit a cycle during the first trial, and the trial error is
registered before the decision, so that no cycle holds a multiplier or two wide adders in
series. The search takes 7 x 137 cycles (9.6 us).

## Lock detector and watchdog

D is the running difference of FB and REF edge counts, cleared when the loop closes. In lock D
takes at most two adjacent values, because the MASH moves each FB edge by about one oscillator
period. Lock is asserted after 512 cycles in which |D| <= 1 and D spans at most two values (see
Lock detector passed a 0.5% offset). In lock a slip (|D| reaches 2) asserts lol and returns the
sequencer to the search. lol stays asserted until lock is asserted again.

REF/16 toggles in the REF domain and is synchronised into FB. If it does not change for 32 FB
cycles, the watchdog's request asserts lol, turns pfd_en off and resets the sequencer
asynchronously, which lowers en_vco and stops FB. The request is cleared from the REF domain 16
REF edges after REF returns, and the sequencer then starts again from RESET.

## Registers

Word addresses on paddr[3:0], 16-bit data, no wait states (pready is tied high).

| address | name | access | fields | reset |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | [0] enable, [1] spread, [2] band override | 0 |
| 0x1 | N_INT | rw | [3:0] integer part of N0, 9 to 13 | 9 |
| 0x2 | FRACTION_LOW | rw | [15:0] fraction of N0, low half | 0xB852 |
| 0x3 | FRACTION_HIGH | rw | [7:0] fraction of N0, high byte | 0x5E |
| 0x4 | BAND_OVERRIDE | rw | [5:0] band used when the override is set | 32 |
| 0x5 | MISS_LIMIT | rw | [9:0] allowed miss of the end band in 1/1024 of N0 | 61 (5.96%) |
| 0x6 | BAND | ro | [5:0] band in use | 32 |
| 0x7 | STATUS | ro | [0] lock, [1] lol, [2] cal_fail, [3] REF lost, [7:4] state | 0 |
| 0x8 to 0xF | | ro | read as 0 | 0 |

The reset channel is N0 = 9.37. A write whose value does not fit its field is refused and the
register keeps its value: N_INT outside 9 to 13, BAND_OVERRIDE above 63, MISS_LIMIT above 1023,
FRACTION_HIGH above 255 and CONTROL above 7. With spread on, N0 must stay above 9.05, so that
the spread word keeps an integer part of at least 9 for sq_mash11.

## Testbench

tb/logic_cases.py runs one case a simulation in cocotb on Icarus, and tb/loop_harness.py closes
the loop around model/loop.py's SampledLoop. REF is an ideal 100 MHz clock. The oscillator
phase advances at the model's frequency, FB comes 8 + p oscillator cycles after the edge before
it with p as the RTL loaded it on that edge, and a tri-state detector's net on-time in each
REF cycle goes to cycle(). The oscillator runs while en_vco is high and the Blocks start-up
time has passed since en_ldo rose, and it starts at a random divider phase from the seed. The
Blocks file is tests/cases/logic_blocks_tt.json, written by tb/synthetic_blocks.py (64 bands
from 1.18 GHz falling 1.7% a band, +-7% over 0.45 to 1.25 V about VMID = 0.85 V, 100 uA,
5.5 kOhm, 86.8 pF, 6.5 pF, 400 ps, 3 us). It is synthetic and measured from nothing.

`python3 benches/logic.py` is the `logic` bench. It runs the Icarus reset test
(tb/sq_logic_reset_tb.sv) and every case, and prints `cases`, `failures`, one line per failed
case with its reason, and `bench_minutes`. tb/lock_time.py gives the lock time for a Blocks
file and N0 to the model bench.

## Results

Model around the RTL, synthetic Blocks, `python3 benches/logic.py`. Lock times are from reset
release, about 0.3 us of register writes included. The whole bench took 1.68 minutes, and
1.61 minutes through `signoff sim signoff/sinquad.toml logic`, which met the rows
logic_failures and logic_cases.

| case | result | simulated | wall | figures |
|---|---|---|---|---|
| reset, no unknown output | pass | 33.7 us | 0.3 s | 3258 checks |
| cold start 9.21 | pass | 32.5 us | 6.1 s | lock 22.49 us, band 14 (+0.78%) |
| cold start 9.37 | pass | 32.5 us | 6.2 s | lock 22.43 us, band 13 (+0.77%) |
| cold start 10.123 | pass | 32.5 us | 4.8 s | lock 22.45 us, band 9 (-0.10%) |
| cold start 10.4 | pass | 32.5 us | 5.3 s | lock 22.44 us, band 7 (+0.63%) |
| cold start 9.21, spread | pass | 55.5 us | 6.0 s | spread 0.501%, bottom at cycle 1553 |
| cold start 9.37, spread | pass | 55.5 us | 6.5 s | spread 0.501%, bottom at cycle 1571 |
| cold start 10.123, spread | pass | 55.5 us | 6.0 s | spread 0.501%, bottom at cycle 1553 |
| cold start 10.4, spread | pass | 55.5 us | 6.4 s | spread 0.501%, bottom at cycle 1584 |
| FB 0.5% off, four start phases | pass | 130.7 us | 9.7 s | never locks |
| FB on frequency with the MASH | pass | 22.5 us | 3.9 s | lock 516 cycles after the loop closes |
| 1% step, loop frozen | pass | 27.6 us | 4.7 s | lol after 215 cycles |
| loss of lock to search | pass | 42.5 us | 5.3 s | SEARCH, then lock again 14.86 us after lol |
| target between bands 10 and 11 | pass | 27.5 us | 4.9 s | trials 32 16 8 12 10 11 10, band 10 |
| target past the fastest band (13.0) | pass | 23.3 us | 5.0 s | cal_fail at 17.27 us, band 0, loop never closed |
| REF stopped in lock | pass | 28.5 us | 4.1 s | lol 28 FB cycles (290 ns) after the last REF edge, registers read and written |
| REF stopped and restored | pass | 50.7 us | 5.6 s | FB stops, sequencer restarts, lock 22.24 us after REF returns |
| search swept through 0.75 GHz | pass | 17.3 us | 3.6 s | FB 49.3 to 50.7 MHz, no watchdog request |
| registers | pass | 13.6 us | 3.3 s | reset values, writes, override band 17 reaches the search |
| out-of-range writes | pass | 2.7 us | 3.0 s | eight writes refused, no handshake |

Each spread case also holds lock for the whole triangle, and each cold start without spread
holds lock for 10 us and matches the MASH model over 1000 FB edges. The lock time is the same
at every channel because acquisition ends within the detector's 512 cycles: start-up 7.1 us,
search 9.6 us, detector 5.2 us.

The cases were checked against altered copies of the RTL in a scratch folder (not kept). A
watchdog on REF/2 fails the 0.75 GHz case, a detector without the two-value rule fails the 0.5%
case, and a watchdog that never times out fails the stopped-REF case.

## Synthesis

`make synth` maps the RTL with Yosys (read_slang) to sky130_fd_sc_hd at tt_025C_1v80 and writes
build/logic/sq_logic.v. The check fails on a generic latch, on a dl* cell, and on the
combinational loop that yosys-slang makes of an incomplete always_comb. Low-power (lpflow)
cells are not used.

| figure | value |
|---|---|
| cells | 3017 |
| flip-flops | 670 (603 dfrtp, 67 dfstp) |
| area | 31860 um2 |
| latches | 0 |

## Not done

- The flow script (slack and routing) is not part of this block.
- The model bench has not called tb/lock_time.py on measured Blocks yet, so every figure here
  is from the synthetic Blocks.
- With REF stopped the harness freezes VCTRL instead of letting it fall to its floor.
