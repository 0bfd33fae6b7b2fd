# PFD gain bump near zero phase error

## Failure

With the reset taken straight from the nand2 through the EN gate (349 ps overlap), the pump
charge against phase error was monotonic but not straight. Its slope was 112 uA within 20 ps
of zero and 97 uA at 2 ns, and the charge left the best straight line by up to 1.0 fC
(schematic, tt_27C_1v80, sq_pfd driving sq_cp, VCTRL held at 0.85 V). In a fractional-N loop
this bend folds the MASH noise down.

## Cause

The pump itself was not the source. The UP width minus the DN width exceeded the phase error
by 10 ps at +0.2 ns and fell short by 6.7 ps at -0.2 ns. The kit's dfrtp_1 resets faster when it
was clocked only a few hundred picoseconds earlier, so the later flip-flop ends its pulse first.

## Fix

A clkdlybuf4s50_1 was placed between the nand2 and the EN gate, which lengthens the overlap to
667 ps and lets the later flip-flop settle before reset arrives. The width error fell to
-0.5 to +4.4 ps over +-0.2 ns, and the charge now stays within 0.48 fC of a straight line from
-2 to +2 ns. A buf_2 (440 ps overlap) only halved the error.

The PFD was later redrawn with its own transistors and a 417 ps overlap, so this delay cell is gone (pfd_lean.md).
