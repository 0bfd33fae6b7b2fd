# sq_vco step where B5 switches was 8.3%

B5 widens the NMOS diode that sets the starver bias, which slows every band in the upper half.
The diode ratio was set before the starver bias was decoupled and before the V-to-I converter
was widened, and the step from band 31 to band 32 had grown to 8.3% against about 2% for the
steps inside each half.

We resized MND5 from 20.4 to 18.4 um against the 8 um base diode. At 16.6 um band 32 ran 0.6%
faster than band 31, and at 17.7 um 0.9% slower (tt_27C_1v80, schematic, before the CTAT share
of IB_VCO), so 18.4 um was meant to put it one fine step below band 31.

The step still moves with temperature and corner. With the final bias, band 32 against band 31
at VMID is 3.0% slower at tt_27C_1v80 and -40 C and 4.2% faster at 125 C, 5.3% faster at
ss_125C_1v71 and -40 C, 13.1% slower at ff_n40C_1v89 and -40 C and 2.5% slower at 125 C
(schematic, osc bench). At ff and -40 C the range falls across B5, so the 13.1% step is that
run's step_max_pct, although the bands still overlap by 9.4% because each tunes over 20%. The
upper half is starved harder, so its frequency follows IB_VCO, which rises with temperature,
while the lower half is partly limited by its inverters and slows when hot. A coarse step that
tracks in temperature needs the two halves to share one temperature coefficient, for example by
switching a share of the fixed current with B5 instead of the diode width. That is not done.
Where the range falls across B5 the search must not assume that the frequency falls with every
code.
