# sq_bias VREF rose 19% over temperature

VREF was the 10 uA PTAT current through R2 on top of an NMOS diode (MN6, 8/2 um). At that
current density the diode's gate voltage has almost no temperature coefficient (-0.3 mV/K), so
the PTAT term was not balanced and VREF went from 1.193 V at -40 C to 1.417 V at 125 C at tt
(+1.36 mV/K). VREG follows VREF, and the ring moves about 1.2 GHz per volt of VREG, so the
regulator carried a 25% frequency change over temperature into the ring.

MN6 is now a substrate PNP (pnp_05v5, 3.4 x 3.4 um emitter, collector and base on VSS), whose
VBE falls 1.7 mV/K, and R2 is 53.5 um long so that I R2 rises by the same amount. VREF is
1.275 V at tt and 27 C, against 1.286 V before, so the regulator keeps its level within 1%.

| corner | -40 C | 27 C | 125 C | spread |
|---|---|---|---|---|
| tt_27C_1v80 | 1.2768 V | 1.2754 V | 1.2759 V | 0.11% |
| ss_125C_1v71 | 1.2538 V | 1.2488 V | 1.2419 V | 0.95% |
| ff_n40C_1v89 | 1.3035 V | 1.3081 V | 1.3188 V | 1.17% |

These are operating points of sq_bias alone at each process corner with its resistor corner
(schematic, VDD at the corner's supply, the three sinks tied to VDD). The PTAT current scales
with 1/R1, so the balance moves with the resistor corner, and ff keeps 1.17% where the other
corners stay under 1%. IB_LDO is unchanged (10.90 uA at tt and 27 C).
