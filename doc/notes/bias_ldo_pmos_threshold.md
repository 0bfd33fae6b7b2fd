# sq_bias mirrors on pfet_01v8

The first sq_bias used pfet_01v8 for the beta multiplier's mirror. Its threshold is about 1.0 V
at tt, so the diode sat at 1.35 V below VDD, the degenerated NMOS ran in triode and the
reference gave 15 uA instead of 10 uA. At 1.71 V little would be left for the sinks.

We moved the mirror to pfet_01v8_lvt (threshold about 0.45 V) and raised the NMOS to W/L = 4,
which brings the unit device near weak inversion. The reference now gives 10.05 uA at tt.

The same threshold hits the consumers. A pfet_01v8 diode on VREG (1.28 V) leaves the sink about
0.1 V and it carries 6.8 uA. A consumer's diode on VREG must be pfet_01v8_lvt, which restores
10.04 uA.
