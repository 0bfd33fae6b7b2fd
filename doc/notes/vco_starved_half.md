# sq_vco bands with B5 high stepped too far

With 8 fF unit capacitors the bands with B5 low stepped about 2.1% and those with B5 high about
2.9 to 3.3%, with 4% at band 43 to 44. B5 lowers the ring current, so in that half the
starvers set the edge rate and the period follows the load almost linearly, while in the fast
half the inverters take part of the delay. The same capacitor is then worth more in the slow
half.

We cut the unit to 6 fF, which brought the slow half under 2.5% and the fast half near 1.4%, and
trimmed B2, B1 and B0 for the node each one sits on (B1 loads OSC with the level shifter, B2 and
B0 load NA). These figures were taken before the bias fix for the pumped starver bias, which
moved both halves again.
