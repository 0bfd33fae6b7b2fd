# sq_vco lower half barely tunes when hot

With B5 low the ring carries 16 times IB_VCO as its fixed share, and the controlled share from
the V-to-I converter is a small part of the total. Cold, that still gives enough tuning, but
when hot the fixed share has grown with IB_VCO and the ring's inverters take part of the delay,
so the bands of the lower half tune only about 7% over 0.45 to 1.25 V.

| run | bands | below VMID | above VMID | gain at VMID | K_vco/f |
|---|---|---|---|---|---|
| tt_27C_1v80 at -40 C | 5 to 14 | 8.0 to 8.5% | 6.9 to 7.3% | 205 to 228 MHz/V | 21.6 to 22.1 %/V |
| tt_27C_1v80 at 125 C | 1 to 12 | 3.7 to 4.0% | 3.4 to 3.5% | 87 to 95 MHz/V | 9.0 to 9.4 %/V |
| ss_125C_1v71 at -40 C | 0 to 5 | 8.2 to 8.7% | 7.0 to 8.5% | 232 to 256 MHz/V | 24.7 to 26.7 %/V |
| ff_n40C_1v89 at -40 C, B5 low | 27 to 31 | 10.5 to 10.8% | 7.4 to 7.5% | 236 to 243 MHz/V | 23.3 to 23.6 %/V |
| ff_n40C_1v89 at -40 C, B5 high | 32 | 14.0% | 10.3% | 281 MHz/V | 31.7 %/V |
| ff_n40C_1v89 at 125 C, B5 low | 22 to 31 | 4.7 to 5.0% | 3.2 to 3.3% | 97 to 103 MHz/V | 9.8 to 10.0 %/V |
| ff_n40C_1v89 at 125 C, B5 high | 32 to 35 | 9.2 to 9.3% | 6.5 to 6.7% | 182 to 184 MHz/V | 19.4 to 20.1 %/V |

All are from the osc bench on the schematic. The upper half, whose diode is 3.3 times wider
and whose ring is starved harder, keeps about 20 %/V when hot, so the cause is the share of
fixed current, not the converter. The gain at VMID then spans about 3.5 to 1 over corners and
temperature against the +-15% that one filter holds, a band chosen cold loses its target when
hot (temperature_hold at tt_27C_1v80, -40 C, is -2.1%), and at ss_125C_1v71 and -40 C the
converter still runs out of headroom above 1.05 V (63 to 84 MHz/V at the top against 232 to
256 at VMID).

The fix still to make is a smaller fixed share with a larger converter ratio in both halves, so
that the starvers set the delay at every corner, and B5 switching part of the fixed current
rather than the diode width. Failing that, the 2-bit pump current code per band is the
fallback.
