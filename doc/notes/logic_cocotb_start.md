# Seven seconds to start each cocotb case

Each case took about 9 s of wall time, of which the test itself was about 2 s.

## Cause

cocotb rewrites the asserts of every Python file imported into the simulator unless told
otherwise. With numpy and scipy loaded through model/loop.py that took about 7 s before the
first test began.

## Fix

tb/logic_run.py sets COCOTB_REWRITE_ASSERTION_FILES to the case file alone. A case now starts in
under 2 s, and the whole bench of 20 cases takes under 2 minutes. The cases raise their own
messages, so nothing is lost.
