# res_xhigh_po has no temperature coefficient in ngspice

We tried the converter's degeneration RC as res_xhigh_po_0p35 instead of res_high_po_0p35, so
that the converter's gain would rise with temperature (the kit's model gives res_xhigh_po a
tc1 of about -1.5e-3/K). The gain ratio hardly moved (2.32 to 2.71 at tt_27C_1v80 and
ff_n40C_1v89, bands 2, 20 and 40), and the run at ss_125C_1v71 failed because band 2's
frequency did not rise with VCTRL, which we did not follow further.

## Cause

With the start-up lines of signoff, a resistor of res_xhigh_po_0p35 at L 10.7 um read 78.7 kOhm
at -40, 27 and 125 C alike (operating point at tt_27C_1v80, 0.3 V across). The same deck gave
res_high_po_0p35 at L 55 um 54.1, 55.7 and 59.1 kOhm. The kit's res_xhigh_po body is a
resistor whose value is an expression of its own voltage, and ngspice does not apply the
model's tc1 and tc2 to it. Its sheet resistance also reads above the 2 kOhm that the
subcircuit under libs.ref gives, because the combined models are used.

## Fix

RC stays res_high_po_0p35 (L 55 um). Use res_xhigh_po only where its temperature coefficient
does not matter, and note that silicon would then differ from the simulation by the model's
tc1.
