# lol and lock asserted together for a cycle

In the first 1% step case lol rose one REF cycle before lock fell, and the case stopped on
"lock still asserted with lol" (synthetic Blocks, model).

## Cause

lol was set from the unregistered slip condition in sq_lockdet, while the sequencer drops lock
one cycle later, when it sees the registered slip. For one cycle both outputs were high.

## Fix

lol is now set from the registered slip, the same signal the sequencer acts on, so lol rises on
the edge where lock falls. The step case checks that lock is low when lol is first seen.
