# Decks run outside signoff

signoff starts every ngspice run with its own start-up lines, among them `set ngbehavior=hsa`,
which the kit's own netlists also expect. A deck that we ran by hand or from a script without
those lines read the same netlists differently. Band 12 at VCTRL 0.8591 V (tt_27C_1v80, 27 C,
schematic, benches/oscillator.py with a 25 ps step and a 40 ns wait) ran at 1005.3 MHz without
them and at 937.1 MHz with them, which is what the loop bench measured inside signoff. Band 17
at 0.8675 V ran at 940 MHz without them and at 877 MHz with them.

The first figures of two notes ("Loop settled 36 mV above the osc curve's lock point" and
"Transistor loop overshoots twice as much as the model") came from such runs and were
repeated with the lines. The crossing runs (mk/crossing.mk) write the same lines for their
own runs. A deck run by hand must have them in a .spiceinit in its folder, for example a
copy of build/signoff/sinquad/spice/.spiceinit from a signoff run. We have not checked which
development figures in the README's block tables or in older notes were read without them.
