# sq_vco ring too slow on standard-threshold devices

The first ring used nfet_01v8 and pfet_01v8 at L = 0.30 um on the 1.3 V regulated supply. A bare
three-inverter ring of those devices, self-loaded and with no starvers, ran at 1.03 GHz at
tt_27C_1v80, against 3.9 GHz at L = 0.15 um. The pfet_01v8 threshold is about 1.0 V at this
length, so its overdrive on 1.3 V is a few hundred millivolts. With starvers in series and the
band capacitors attached the ring stayed near 0.55 GHz, below the band range in every code.

We moved every device on VREG to the low-threshold flavours: nfet_01v8_lvt at L = 0.30 um and
pfet_01v8_lvt at L = 0.35 um, which is that device's minimum length. The bare ring then runs at
2.57 GHz, and with wide starvers fully on and the bank attached it reached 1.64 GHz. The bias
diodes on VREG use pfet_01v8_lvt as well, for the same reason.

This still leaves too little room. Tuning needs the starvers to limit the current, and with
them starved enough for 8% per band the fastest band runs at 1.17 GHz at tt_27C_1v80.
