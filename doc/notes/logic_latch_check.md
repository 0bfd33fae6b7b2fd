# Incomplete always_comb passed the latch check

The first latch check looked for $dlatch cells before mapping and for dl* cells after it. A
pytest case with an always_comb that leaves its output unassigned for two values of a case
passed it.

## Cause

yosys-slang does not infer a latch there. It keeps the output's old value through a
combinational loop, which maps to gates with no latch cell, so neither check saw it.

## Fix

The script runs `check -assert` after synthesis, which fails on the loop, and tb/synth.py
reports it as a latch. The pytest case now fails as it should, and sq_logic passes.
