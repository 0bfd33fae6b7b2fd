# sq_ldo rejection at 10 MHz

The first sq_ldo had a 600 um pass at L = 0.5 um, 330 pF on VREG and no added gate capacitance.
It rejected only 20 dB at 10 MHz (tt_27C_1v80). Two paths shared the blame:

- The gate followed VDD by only 92%. The pass's gate-drain overlap pulled it towards VREG
  against the 2 kOhm of its diode, and 15 mS of pass gm turned the 8% into ripple current.
- The pass's output conductance was 0.8 mS, with 0.52 V across it.

We put three 12 pF PMOS capacitors between the gate and VDD (tracking 99.3%), lengthened the
pass to 1.2 um in four 600 um instances, and raised VREG's MOS capacitance to 430 pF. Rejection
is now 35.8 dB at tt_27C_1v80 and 30.7 dB at ss_125C_1v71.

Note that the 52 pF on the gate puts a pole near 2 MHz, not far above the loop's crossover.
The loop gain is low (about 3), and a 200 uA load step settles with 9 mV of undershoot, so it
holds, but the margin has not been measured.
