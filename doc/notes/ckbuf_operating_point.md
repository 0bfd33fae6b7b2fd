# Operating points failed once sq_ckbuf lost its latch

## Symptom

In CI of 02fbfb2, the first with sq_ckbuf's crossing latch removed, the operating point of the
oscillator deck failed to converge in four runs: the spur bench at tt_27C_1v80 and -40 C, the
model bench and the loop bench's presets at ff_n40C_1v89, and (with the ring's starving current
raised, CI of 85abffb) the osc bench's run at -40 C from ff_n40C_1v89 and 125 C. ngspice gave
"The operating point could not be simulated successfully" after gmin and source stepping.
Runs of the same decks on single corners had passed.

## Cause

sq_ckbuf's input stage is an inverter biased at its own trip point through a resistor. The
latch used to pull P1 and N1 apart, so in the operating point CK, CKB and CKFB sat at the rails.
Without it every stage behind the input sits at mid-rail, and so does the clock of sq_fbdiv,
whose 2/3 cells have no reset. Their dynamic nodes and the stages driving them form loops of
high gain that are balanced in the operating point, and Newton does not always find that state.

## Fix

Every deck that starts the ring with sq_ckbuf behind it (the osc bench's oscillator deck, the
supply bench, the noise decks and the loop's check run) holds the buffer's first-stage output
low with an .ic, as the ring's first two nodes already are. The stages behind it start at the
rails, and the input's bias settles within a few ns, long before any deck reads an edge (40 ns
or more).
