# Loop run time

The transistor loop holds about 520 MOSFETs in its first form, so its time per step decides
whether it can run in CI. We time a 100 ns run first (`python3 benches/loop.py --timing` in a
signoff run folder), then the whole run. Every figure below is from the schematic at
tt_27C_1v80, one ngspice thread, on this machine with other simulations running beside it.

| run | cells | ms per step | points per ns | transient | whole run |
|---|---|---|---|---|---|
| 100 ns timing, ngspice defaults with a 20 ps step limit | first cuts | 16.2 | 66 | 107 s | 143 min predicted for 8 us |
| 100 ns timing, xtrtol 7, 40 ps step limit, abstol 1e-10, vntol 1e-5 | first cuts | 14.0 | 33 | 47 s | 24.8 min predicted for 3.2 us |
| 3.2 us loop, not locked (VREG at its floor) | first cuts | 13.1 | 34 | 1435 s | 25 min |
| 3.2 us loop, locked | first cuts, lighter regulator floor | 10.8 | 33 | 1150 s | 20.1 min |
LEAN_ROW

ngspice lowers trtol to 1 wherever XSPICE devices sit in a deck, which doubled the points of
this run. The only XSPICE parts here carry the modulator's word at 100 MHz, so the bench sets
xtrtol back to ngspice's usual 7. Looser abstol and vntol cut the Newton iterations by about a
tenth. Gear integration and KLU were tried and were no faster.

The stop time is the model's settling time plus 2 us. The model is not built yet, so it is taken
from the behavioural loop (`make loop-dev`), which settles within 20 ps in 1.2 us, and the run
stops at 3.2 us. At the measured rate the run stays under the 30-minute limit of a bench run,
and the three corners run side by side in CI.

To cut the time per step the first cuts were redrawn with fewer devices where that cost no
figure: the pump's ten repeated source units became one 100 uA reference branch copied 1:1
(78 to 36 MOSFETs), the divider's P retiming became three dynamic latches (94 to 8), and the
PFD's kit flip-flops became our own transistors.
