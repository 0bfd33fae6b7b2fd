# First register write lost after reset

The first cold starts at 10.123 and 10.4 searched for 9.x, and the target past the fastest band
(13.0) raised no cal_fail (synthetic Blocks, model). The 9.21 and 9.37 cases passed.

## Cause

The bench wrote N_INT on the first PCLK edge after rst_n rose. Each domain's reset is released
on two edges of its own clock, so that write met a register still in reset and was dropped.
N_INT kept its reset value of 9, which only the 9.x cases did not notice.

## Fix

The bench waits three PCLK cycles after reset before it writes, as software must. The register
table gives the two-edge release.
