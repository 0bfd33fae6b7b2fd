# xschem exits 10 on a duplicated label

The first sq_vco schematic had two lab_pin labels named IB on the same pin of MPB. xschem wrote
a complete netlist but exited with status 10, so make stopped. We placed exactly one label per pin
and the netlist rule passes.
