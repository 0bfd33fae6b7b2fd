# sq_vco B5 step moved with corner once the bias was rebalanced

B5 used to widen the NMOS diode that sets the starver bias, so the bands with B5 high ran at a
lower ring current. Once the fixed share was cut and the converter ratio raised (see "sq_vco
ring barely starved at the slow corner"), the step that the diode made no longer matched the
span of the fine bank. With the diode ratio of 18.4 to 8 um, band 32 ran 10 to 20% faster than
band 31 when hot and 10% slower at ff_n40C_1v89 and -40 C (hand decks of sq_bias, sq_vco and
sq_ckbuf with VREG held at the level the osc bench reports, schematic, VCTRL 0.85 V). A current
step is worth a different share of frequency at every corner, because the ring follows its
current with a power that falls from about 0.6 cold to 0.3 hot, while a capacitor step follows
the load.

B5 is now a capacitor bit of 32 units, one cap_mim_m3_1 of 5.5 x 5.5 um on each ring node (NA,
NB and OSC) with the same switch and hold device as the other bits (nfet_01v8 of 4 um in two
fingers, pfet_01v8_lvt of 0.42/1 um to VBN). MND5 and MS5 are gone, so the ring current is the
same in both halves. The step from band 31 to band 32 in the same hand decks:

| corner and temperature | band 31 | band 32 | step |
|---|---|---|---|
| ss_125C_1v71, 125 C | 0.6436 GHz | 0.6439 GHz | -0.05% |
| ss_125C_1v71, -40 C | 0.6129 GHz | 0.6103 GHz | 0.44% |
| tt_27C_1v80, 27 C | 0.7819 GHz | 0.7735 GHz | 1.08% |
| ff_n40C_1v89, -40 C | 1.0279 GHz | 1.0097 GHz | 1.79% |
| ff_n40C_1v89, 125 C | 0.9814 GHz | 0.9691 GHz | 1.27% |

These were taken with 5.4 um plates; the plates were then widened to 5.5 um, which adds about
0.6% to each step. At ff_n40C_1v89, where the range falls across B5, the osc bench reads band 31
against band 32 at VMID as 2.66% at -40 C and 2.19% at 125 C (schematic). With 2 um switches the plates lost part of their weight at ss_125C_1v71 and
125 C (band 32 ran 3.6% faster than band 31), because the switch resistance is highest there.

The bank is now linear in the code, so the largest relative step is the first one at the
fastest band. Band 0 to band 63 spans 1.7 to 2.1 at VMID over the corners, short of the 2.8 of
the plan, but every corner's range sits inside it with room at both ends (the fastest band at
VMID runs at 0.99 to 1.03 GHz at ss_125C_1v71 and about 1.48 GHz at ff_n40C_1v89 and -40 C).
The B5 plates add about 3% of off-state load to band 0.
