# Spur bench found no band at the slow end of the bank

Once sq_vco's hot gain was mended, the ring at ff_n40C_1v89 runs faster, and the bands in use
moved to 46 to 63. The spur bench measured its coarse bands at 0, 16, 32 and 48 only, and its
band estimate does not extrapolate past the last measured band, so the search for the nearest
band stopped at band 48 and every attempt asked for the same neighbours. The bench exited with
"no band settles as the nearest to the target" at both temperature ends (`signoff sim
signoff/sinquad.toml spur --corner ff_n40C_1v89`, schematic).

The coarse runs now include band 63, so the target is bracketed anywhere in the bank, at the
cost of one oscillator point a run. tests/test_spur.py holds a bank whose target lies at band 56 beside one at band 40.
