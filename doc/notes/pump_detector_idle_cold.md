# The pump bench read the detector half on at tt and -40 C

In CI of 5c99efc the spur bench's pump measurement at tt_27C_1v80 and -40 C failed with "dn is
not the only side on in the current window", so that run formed no loop margins. Its records
showed UP and DN at 0.18 to 0.19 V from the start, above the check's 10% of VDD.

## Cause

The pump deck holds one side on and never clocks the other. sq_pfd's set nodes (UP_SETB and
DN_SETB) are dynamic: idle, the set PMOS is off through the armed node and the NMOS stack
through the stopped clock, so the operating point settles them on leakage alone. At tt and
-40 C it put both at 0.91 V (an operating point of the same deck with the nodes printed), and
the output inverters gave 0.18 V. At 27 C the same deck gave them close to VDD. In a loop every
reference edge sets and resets the nodes, so this is the bench's start and not the detector's
operation.

## Fix

The pump deck starts the two set nodes at VDD with .ic, the detector's idle state. The same
deck from the failed run then gave UP and DN at 0 V idle and a clean held side.
