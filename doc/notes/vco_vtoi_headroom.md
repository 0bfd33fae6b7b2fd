# sq_vco tuning went flat above about 1 V

The V-to-I converter is MNC with 60 kOhm in its source, loaded by the PMOS diode MPC, and MPCC
copies its current six times into VBN. MNC's source sits about a threshold below VCTRL, and
MPC's drain a PMOS gate-source voltage below VREG. With MNC at W = 8 um and MPC at W = 2 um
both ran in strong inversion, and above about 1.0 V of VCTRL MNC entered triode under the
1.28 V regulator. The top third of the control range then hardly tuned, and a loop that settles
there sees half the gain the filter was designed for.

We widened MNC to 32 um and MPC to 16 um, and MPCC to 96 um to keep the ratio of six. Both
devices now run near weak inversion, so MNC's source is lower and MPC's drain higher by about
100 mV each. Band 16 at tt_27C_1v80 and 27 C then tuned from 0.856 to 0.999 GHz over 0.45 to
1.25 V (schematic, oscillator.measure with sq_ldo and the first-cut sq_bias), 8.5% below VMID
and 6.8% above, with 198, 190, 184 and 142 MHz/V over the four 0.2 V steps. The last step is
still 0.75 of the gain at VMID, because MNC leaves saturation again near 1.25 V.

With the final bias the top is flat again at ss_125C_1v71 and -40 C, where VREG is 1.25 V and
the thresholds are highest: 63 to 84 MHz/V between 1.05 and 1.25 V against 232 to 256 MHz/V at
VMID (osc bench). At tt_27C_1v80 and -40 C the gain 5.3% above the VMID frequency is 0.69 to
0.76 of the gain at VMID, against the 0.7 asked for, so band 5 misses it by a little.
