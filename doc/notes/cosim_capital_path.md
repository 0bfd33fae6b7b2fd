# The modulator did not load from a folder with capital letters

A fresh clone under a path with capital letters failed lock_tt at every corner. ngspice
lowercases every line of a deck, the d_cosim model's `sim_args` included, so the absolute path
to the Icarus image no longer named a file. ngspice printed "Unable to open input file" and
then "mismatched XSPICE/co-simulator input counts: 2/0" only as warnings, ran on with P held
at zero, and the divider sat at /8. VCTRL fell to 0.1 V and the loop bench printed locked = 0
with its figures, as if the circuit had failed.

The image is now copied into the run folder as `sq_loop_cosim.vvp` and named there by that
lowercase relative path (benches/cosim.py). Every bench that co-simulates reads its ngspice
log for either message and stops with the reason. tests/test_cosim.py writes the loop deck
from a capitalised folder, checks both log messages, and runs the modulator in ngspice from a
folder whose name has capitals and spaces.
