# Short oscillator runs read the ring at an unsettled VREG

The first tuning decks and the held-VCTRL runs of the loop deck measured the ring within tens
of nanoseconds of the operating point. In the operating point the ring is stopped, so sq_ldo
sees a smaller load than the running ring draws, and a forced ring node above VREG (the old
`.ic` of 1.8 V on the second stage) pushed VREG up further. From there the regulator needs
hundreds of nanoseconds to reach its running level. In one 600 ns run of band 16 at VMID
(tt_27C_1v80, schematic) VREG went from 1.48 V to 1.31 V at 200 ns and back to 1.39 V at
550 ns, and the ring from 0.99 to 0.92 and 0.966 GHz. The ring moves about 1.2 GHz per volt of
VREG, so a reading taken early is off by several percent, in the direction of the first loop's
offset (a held VCTRL that looks 0.3 V too low). We did not rerun the loop deck to confirm the
size of that offset.

The oscillator measurement (benches/oscillator.py) now presets the regulator. A B source at
VREG draws, during the operating point only, the difference between the ring's mean running
current and its current in the operating point, taken from a short pre-run or from the
previous point, and it is gone 20 ps into the run. With the preset, band 16 at VMID held VREG
within 1.1 mV and its frequency within 0.1% from 5 ns to 400 ns (tt_27C_1v80, schematic, the
first-cut regulator), so 6 ns of settling and 8 cycles are enough. Each point reports the VREG
drift over its counted cycles as a check, and the osc bench prints the worst.

The ring's first node is still held low and its second at 1.0 V, below any VREG, for the
operating point. At ss_125C_1v71 and -40 C source stepping then failed on IB's filter node in
sq_vco, a gate behind 350 kOhm that is left floating while its diode is off, and ngspice fell
back to a transient operating point that ran for minutes. Every node now has 1 TOhm to ground
(`.option rshunt`). Starting the ring from its balanced point with a short kick instead was
worse: Newton found that point slowly and the fallback ran the ring itself.
