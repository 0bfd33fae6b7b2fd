# Lean P retiming in sq_fbdiv

We retime P2..P0 with three dynamic transmission-gate latches in a leaf cell of our own,
sq_pret, and take FB straight from the first 2/3 cell's MODOUT. The three kit dfrtn_1
flip-flops and the kit clkbuf_4 are gone, so the retiming and FB buffer went from 94 MOSFETs
to 8. The transistor loop loses 86 devices.

## Design

Each 2/3 cell reads its P in the low phase of its input clock while its MODOUT is high. In
sq_fbdiv the three reads start about 1 ns before an FB edge at 1 GHz, and the last of them
ends on the ck2 edge that ends mod2 (1.1 ns after FB with N = 8). ck3 rises on that edge, or
one ck2 period later when P2 = 1, so never earlier than 1.24 ns after FB. It then stays high
for one ck2 period, so it falls a fixed number of CK periods after FB, which is 2.74 ns before
the next FB edge with N = 8 at 1 GHz. A latch that is transparent
while ck3 is high therefore opens after the cells have read the old word and closes about
1.8 ns before they read the new one. The slave of a flip-flop would add nothing, so we left it out.

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | |
| CK | in | ck3, the last cell's CKOUT |
| D2, D1, D0 | in | P from the logic's buffers |
| Q2, Q1, Q0 | out | retimed P to the 2/3 cells |

Each latch is a minimum NMOS and PMOS pair, and one inverter makes the complement of ck3.
The Q nodes hold P on about 5 fF of gate and wire while ck3 is low, which is at most about
11 CK periods in normal operation. With ck3 stopped low at ss_125C_1v71 a held level stayed
within 0.12 V of its rail for 2 us, so the latches also keep their word through short clock
gaps. They need ck3 to run, which it always does while the loop runs. After the oscillator
starts, the first word is whatever the latches held, as with the flip-flops before, whose
reset was tied off.

## Timing

At 1 GHz, P may change from 2.7 ns before FB edge j until 2.8 ns before FB edge j+1, and
the word then sets the period from FB edge j+1 to j+2. The late end is the fall of ck3 plus
the latch setup, and it was found by moving the logic's delay in div_random. The early end is the
previous fall of ck3, which the benches cannot reach because the logic never moves P before
the FB edge. The logic moves P 0.13 to 2 ns after the edge, which leaves 3.2 ns of margin at
1 GHz with N = 8 running. That window was found with the word held at N = 8, not with it
changing at each FB edge. The latches close a fixed number of CK periods after FB, not a fixed
time before the next FB edge, and the datasheet's Logic section gives the rule for the word.

| figure | tt_27C_1v80 | ss_125C_1v71 |
|---|---|---|
| latest passing P change after FB, 1 GHz, N = 8 running | 5.19 ns | 5.21 ns |
| first failing P change after FB | 5.35 ns | 5.37 ns |
| latency | one FB cycle | one FB cycle |

## FB edge

FB is driven by the first cell's MODOUT inverter (1.5/0.75 um) with no buffer. The cell uses
MODOUT for nothing else, so the load does not touch its timing. The rising edge is full
swing and monotonic, but slower than before. The PFD takes FB on a kit dfrtp_1 clock pin.

| FB driver | devices | 10-90% rise into 21 fF, tt_27C_1v80 | ss_125C_1v71 |
|---|---|---|---|
| kit clkbuf_4 (before) | 10 | 98 ps | 143 ps |
| kit buf_2 or clkbuf_2 | 6 | 175 ps | |
| MODOUT, no buffer | 0 | 225 ps | 316 ps |

The six-device kit buffers gain only 50 ps because their output PMOS is the high-threshold
device. If the PFD needs the old edge back, clkbuf_4 can be put back without touching
the retiming.

## Results

Schematic, with benches/dev/div_static.spice and benches/dev/div_random.spice. P reaches the
divider through kit buf_2 cells. The random bench checks 33 periods per run.

| bench, 1 GHz | tt_27C_1v80 | ss_125C_1v71 |
|---|---|---|
| div_static, N = 8 to 15 | all exact | all exact |
| div_random, P change at 0.15 to 0.21 ns | 0 of 33 wrong | 0 of 33 wrong |
| div_random, P change at 2.04 to 2.10 ns | 0 of 33 wrong | 0 of 33 wrong |

At 2.2 GHz both benches pass at tt_27C_1v80 and fail at ss_125C_1v71. The failure is in the
2/3 chain itself, and the old and new dividers give the same wrong period at N = 11 (see the
note on sq_fbdiv losing counts above 2.2 GHz). In a 120 ns run of the divider alone at tt_27C_1v80 the analysis time fell from
19.8 s to 11.3 s with the same number of iterations.
