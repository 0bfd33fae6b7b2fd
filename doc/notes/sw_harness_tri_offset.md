# The software harness reads sq_tri's offset

The first rewrite of sq_tri kept the word as one accumulator, loaded with ratio while the
triangle was idle, and had no offset register. tests/test_sw.py then failed the
spread_before_lock case with "sq_logic.triangle contains no child object named offset".

## Cause

The case watches triangle.position and triangle.offset to tell whether the triangle moved
before lock, so the register is part of what the harness relies on.

## Fix

sq_tri keeps offset as a 28-bit register, now in skewed 4-bit segments, and forms the word as
ratio less offset in a second segmented subtraction. offset is zero exactly when every segment
is, so the harness reads it as before.
