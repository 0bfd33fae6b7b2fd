# Setup misses at the slow Liberty corner

sq_logic routes cleanly through the stock OpenROAD flow, and the fast corner (ff_n40C_1v95)
meets setup and hold. At the slow corner (ss_100C_1v60, 5% late derate) setup fails in three
blocks. Hold is met at both corners.

| block | clock | failing endpoints | worst slack | path |
|---|---|---|---|---|
| sq_mash11 | clk_fb, 4.8 ns | 30 | -4.96 ns | acc1 through sum1 and sum2 to p |
| sq_tri | clk_fb, 4.8 ns | 99 | -3.62 ns | position through the TOP compares to offset |
| sq_bandsearch | clk_ref, 10 ns | 35 | -0.61 ns | ratio through difference and its magnitude to error_size |

The slow Liberty is at 1.60 V, below the specification's 1.71 V, so these figures are on the
safe side, but the first two are far beyond what the supply accounts for.

## Cause

Each path holds two carry chains in series in one cycle:

- sq_mash11 adds acc2 to the combinational sum1, and p_next needs the carries of both
  24-bit additions. It took 9.3 ns after placement, and the flow's repair upsized 405 cells
  and still left a 5 ns miss.
- sq_tri compares the 12-bit position with TOP and then adds or subtracts step across all
  28 bits of offset.
- sq_bandsearch subtracts ratio from the count and then negates a negative result, 31 bits
  each.

No floorplan or sizing closes them. Listing the slack of every flop showed more chains past
the cycle in the same blocks: sq_tri's word (ratio - offset, 28 bits, -3.35 ns), its step
multiplier (a 48-bit shift and add, -3.16 ns) and sq_bandsearch's reach (38 bits, -0.40 ns).

## Fix

We changed the three blocks as follows, each checked against its old RTL in Icarus:

- sq_mash11: stage 2 adds the registered acc1, carry 1 is delayed, and each accumulator is
  cut into six 4-bit segments with registered carries, each a cycle behind the one below. p
  is exactly the old sequence seven FB edges late (20000 cycles with a moving n_int and
  fraction) and is 0 on the first seven edges. model/mash.py gives the same (LATENCY = 7).
- sq_tri: the step (+step, -step or hold) is registered a cycle ahead from position, offset and
  word = ratio - offset are cut into seven 4-bit segments with registered carries and borrows,
  and the word's segments are lined up again at the output. step comes from a serial
  carry-save multiplier that takes a bit of ratio a cycle, least significant first, and is
  ready 49 cycles after reset. n_int and fraction are the old ones seven cycles late, apart
  from three cycles after ratio changes, which it does only while the modulator is in reset.
- sq_bandsearch: count - ratio and ratio - count are formed side by side and the one that is
  not negative gives error_size. reach is formed least significant bit first, so its adder is
  29 bits wide. band, done and fail were the same as before over 300 searches.

The first segments were 8 and 7 bits wide and still missed by 2.07 and 1.13 ns, because the
flow maps a short adder as a ripple of maj3 cells (the note on short adders mapped as maj3
ripples). With 4-bit segments the stock flow (make flow, results in build/flow) gave:

| figure | value |
|---|---|
| route_violations | 0 |
| drv_violations | 0 |
| setup_slack_slow_ns | 0.174 |
| hold_slack_slow_ns | 0.274 |
| setup_slack_fast_ns | 1.981 |
| hold_slack_fast_ns | 0.098 |

The worst setup paths at ss_100C_1v60 are now a stage 2 carry of sq_mash11 (+0.17 ns), a
borrow of sq_tri's word (+0.23 ns) and sq_bandsearch's fail decision (+0.44 ns). The design
has 5387 cells at 40.9% utilization, against 5789 before. The flow took 7 minutes on two
threads.

The modulator's fill is a divide of 8 for seven FB cycles when the loop closes. The logic
bench passed all 20 cases with it (lock at 10.123 and 10.4 came one REF cycle later, 22.53 us),
and the loop bench compares no edge before the fill has passed (the note on the modulator's
pipeline fill in the loop benches).
