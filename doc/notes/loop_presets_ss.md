# Loop bench stopped in its presets at ss_125C_1v71

In the CI run of 0333f0d the loop bench at ss_125C_1v71 measured band 0 at three VCTRL points
around its first guess (0.83 to 0.99 V) and found 0.9215 to 0.9346 GHz, below the 0.937 GHz
target, so the lock point could not be fitted and the run stopped. Band 0 locks near 1.0 V there,
where its gain is low, and the guess assumed a nominal 15%/V. The bench now moves its three
points by two spans towards the target until they straddle it, and fails only at the end of the
control range (presets.bracket, tested in tests/test_presets.py).

The rerun at that corner then stopped after its transient with "the record ends at 3.401e-06 s,
before 3.401e-06 s". The deck writes the stop time to five digits and the check compared the
record with the unrounded value. The stop time is now rounded once, before the deck is written.
