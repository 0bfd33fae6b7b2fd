# Saved blocks records changed once the pump carried its code

The Blocks record now holds sq_cp's currents by pump code and the pump table. Records saved
before the change carry one current (i_up, i_dn), and they read as that current measured at the
reset code (code 1). Codes that were not measured follow units(code), in proportion with one
code measured and on a straight line with two or more.

The first version wrote the reset table into every record it saved, even one read from a file
without a table. `tests/cases/logic_blocks_tt.json`, which tb/synthetic_blocks.py writes, then
no longer matched its own generator, and the logic bench's check on that file failed. A record
now keeps the table only when one was given (Blocks.table gives the table in use), so an old
record is saved exactly as it was read.

The loop deck of the transistor loop bench takes the code from its preset. A preset written
without one (the co-simulation test builds one by hand) stopped the deck with a KeyError. The
deck now takes the reset table's code for the preset's band when the preset names none.
