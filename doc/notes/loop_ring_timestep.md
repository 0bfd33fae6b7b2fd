# Loop settled 36 mV above the osc curve's lock point

The first loop run on the repaired blocks (tt_27C_1v80, schematic, `signoff sim ... loop`)
locked in band 17 with VCTRL at 0.8674 V, while the band's curve from the oscillator bench gave
N0 x 100 MHz = 937 MHz at 0.8309 V, so vctrl_agree read 36.5 mV against 30. VREG in the loop
was 1.2750 V, the preset's value, so the regulator was not the cause.

We measured band 17 at VCTRL 0.8675 V with benches/oscillator.py (same corner, 27 C, schematic,
with signoff's ngspice settings, see "Decks run outside signoff"), changing only the wait before
the count and the transient's largest step:

| wait after the operating point | largest step | frequency |
|---|---|---|
| 12 ns | 16.7 ps | 878.35 MHz |
| 40 ns | 16.7 ps | 877.42 MHz |
| 80 ns | 16.7 ps | 877.84 MHz |
| 40 ns | 8.3 ps | 877.86 MHz |
| 40 ns | 25 ps | 876.82 MHz |
| 40 ns | 33 ps | 875.85 MHz |
| 40 ns | 40 ps | 875.02 MHz |

These runs do not repeat the first loop run's band 17 figures, which were read without those
settings, but the errors carry over as shares of frequency.

Two causes add up. The off band plates had not settled when the first bench counted (doc note
"Oscillator readings taken before the off band plates settled"), which read about 0.1% high.
The larger part is the loop's own transient: it ran with a 40 ps largest step, and the
trapezoidal rule then runs the ring about 0.3% slow. The error falls with the square of the
step. The loop bench's curve and the loop itself therefore did not describe the same ring.

The osc bench now waits 12 ns and counts 4 cycles, and the loop bench runs with a 25 ps largest
step (MAX_STEP in benches/transistor_loop.py), which leaves the ring about 0.12% slow, about
10 mV of VCTRL at tt. The loop bench measures its pump and filter beside the band search, in their
own ngspice processes, to pay for part of the longer run.
