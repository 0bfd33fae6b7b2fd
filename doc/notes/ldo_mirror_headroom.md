# sq_ldo mirror diode starved the input pair

With the pair's PMOS mirror at 8/4 um, the loop gain at ss_125C_1v71 fell to 1 dB and VREG sat
at 1.342 V against 1.376 V of VREF (scratch .ac run like ldo_ac_ss.spice, 2.6 kOhm stand-in).

The mirror diode needed 0.91 V of source-gate voltage for its 10.8 uA at 125 C, so its drain
fell to 0.80 V. The source of MN4 sits at VREF less one gate-source voltage (0.74 V with the
high VREF of this corner), which left MN4 with 66 mV and in triode.

We widened the mirror to 32 um at L = 4 um, which brings its diode to 0.65 V and leaves MN4
0.28 V at 1.71 V. The same case then gave VREG 1.379 V and 46 dB by the same method.
