# Pump current from VT ln 8 over R1's resistor, with a 2-bit code

## Design

The pump's reference is now a voltage over res_high_po. In sq_bias, two substrate PNPs of one
and eight emitters (Q40, Q41 to Q48) carry equal currents from MP40 and MP41, and an OTA holds
the single emitter (qa) at the top of R40 (ra), so R40 carries VT ln 8. R40 is the same type and
width as R1 in sq_lf (res_high_po_1p41, 26.7 um against R1's 21.2 um), so Icp x R1 depends only
on temperature and on ratios, and it rises in proportion to absolute temperature. MP42 copies
the current into MN46, and MN47 sinks it from IB_CP, 8.4 uA at tt and 27 C.

The OTA has an lvt NMOS pair (MN44, MN45) with PMOS lvt loads, and its output drives the
sources' gate pg. Its tail (MN43) copies the beta multiplier's nb, so the OTA needs no start-up
of its own and is off with the rest of sq_bias while EN is low. C40 on pg sets the loop's
dominant pole. A weak pull-up (MP48) raises stp while ncp is low, and MN49 then pulls pg down
out of the zero state. Once the core runs, MN48 holds stp under 11 mV at every corner and end.
IB_LDO, IB_VCO, VREF and VMID are unchanged, and the old IB_CP sink (MN3) is gone.

In sq_cp, IB feeds a unit diode (MP0, 6.2/0.5 um as before) with a cascode (MP0C), so MP0's
drain sits where the legs' drains sit and the ratio holds at every temperature. The reference
branch (MPR, MN0) carries 6 units. The up source is MP1 (6 units) plus MPU0 (1 unit, PC0) and
MPU1 (2 units, PC1), and the down sink is MN1, MND0 and MND1 in the same way, so the current is
(6 + code) units with code = 2 PC1 + PC0. Each leg is switched at its source. MP1 and MN1 are
exact copies of MPR and MN0, nf included, so code 0 matches as the old pump did. The bit legs
differ from them in nf, which moves the current per finger by up to 1.7% at ff in the kit's
model (nfet_01v8 at a fixed bias), worth about 0.3% of mismatch at code 3. The 6-unit legs
and MP0 carry switches that are always on, so every unit sees the same source drop. The
cascodes, the steering switches, the dump node VX with its follower, and HOLD are as they were.

| port | direction | level |
|---|---|---|
| PC1, PC0 | in | logic on VDD, code = 2 PC1 + PC0 |

sq_cp's ports are now VDD VSS UP UPB DN DNB IB HOLD VMID VCTRL PC1 PC0, and sq_core's end in
VCTRL VREG PC1 PC0. sq_bias keeps its ports.

## Results

The first sizing had R40 at 22.7 um, equal to R1 as it was then. Once the spur bench showed
the loop's crossover about 15% high with the new ring at ff_n40C_1v89 (note "Loop filter and
pump for the ring whose hot gain holds"), R40 was lengthened to 26.7 um, which scales every
code by 6/7 and keeps code 1 in the middle of the table. The tables below are the first sizing,
and the last table is the same deck on the final sizes, with R1 at 21.2 um.

These come from benches/dev/pump_currents.py at each corner and both temperature ends
(schematic with wire-load estimates, sq_bias and sq_cp on transistors, VCTRL held through
10 Ohm, UP or DN held on through kit cells, one operating point each). Icp is the mean of up and
down at VCTRL 0.85 V and code 0, and R1 is sq_lf's, read from the filter's admittance at 100 MHz
in the same run.

| corner | end | IB_CP | Icp, code 0 | Icp, code 3 | R1 | Icp x R1 |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | -40 C | 7.82 uA | 46.95 uA | 69.81 uA | 5.355 kOhm | 251.4 mV |
| tt_27C_1v80 | 125 C | 12.44 uA | 74.75 uA | 111.41 uA | 5.831 kOhm | 435.9 mV |
| ss_125C_1v71 | -40 C | 6.87 uA | 41.49 uA | 61.55 uA | 6.047 kOhm | 250.9 mV |
| ss_125C_1v71 | 125 C | 10.98 uA | 66.21 uA | 98.54 uA | 6.584 kOhm | 435.9 mV |
| ff_n40C_1v89 | -40 C | 9.16 uA | 54.71 uA | 81.52 uA | 4.605 kOhm | 251.9 mV |
| ff_n40C_1v89 | 125 C | 14.46 uA | 86.64 uA | 129.25 uA | 5.014 kOhm | 434.4 mV |

| corner | Icp, 125 C over -40 C | Icp x R1, 125 C over -40 C |
|---|---|---|
| tt_27C_1v80 | 1.592 | 1.734 |
| ss_125C_1v71 | 1.596 | 1.737 |
| ff_n40C_1v89 | 1.584 | 1.724 |

Icp x R1 spreads 0.42% over the corners at -40 C and 0.35% at 125 C. A pure VT ln 8 would
give 1.708 from -40 to 125 C. At tt and 27 C the four codes give 59.3, 69.0, 78.7 and 88.3 uA
(the same deck with codes 1 and 2 added), and code 3 over code 0 is 1.483 to 1.491 against 1.5
at every corner and end. The shortfall is likely the up and down cascodes, which carry 9 units
where the reference's carries 6 and so leave the legs a lower drain voltage. We did not check it
further.

Up-down mismatch over VCTRL 0.45, 0.85 and 1.25 V at codes 0 and 3 stays within -1.20% and
+0.53%. The worst is code 3 at 1.25 V at ss_125C_1v71 and 125 C (97.31 uA up, 98.48 uA down),
where the up source runs short of headroom. Leakage with both sides off is at most 43 pA
(125 C).

benches/dev/pump_start.py ramps the supply in 1 us or 20 ns, raises EN at 2 us, and runs to
12 us with no operating point and no node set. At every corner and end IB_CP settles within
0.003% of the operating point of a copy on a steady supply, and within 1% of it 0.8 to 1.5 us
after EN. A 20 mV step on VDD in 1 ns, run by hand at ff 125 C, ss -40 C and tt 27 C, lifts
IB_CP by up to 5% for a few nanoseconds with no undershoot, and it settles 0.1% higher.

| figure | value | run |
|---|---|---|
| HOLD settling to 10 mV from 0.45 and 1.25 V | 7.19 and 8.79 us | benches/dev/pfd_cp_hold.spice, tt_27C_1v80, code 3 |
| currents within 1% after HOLD falls | 0.05 us | the same |
| slope of charge against phase error, 1 ns | 88.5 uA | benches/dev/pfd_cp_gain.spice, tt_27C_1v80, code 3, 10 uA sink |
| charge at zero phase error | 0.25 fC | the same |
| pump supply, code 3, one side on | 210 uA | pump_currents.py, tt_27C_1v80, 27 C |
| sq_bias supply | 125.9 uA, 32.4 uA more than before | operating point, tt_27C_1v80, 27 C |

The old dev decks (pfd_cp_dc, pfd_cp_gain, pfd_cp_hold and pfd_cp_pfd) drive PC1 and PC0
through kit inverters and run at code 3.

The final sizes (R40 26.7 um, R1 21.2 um), from the same deck at each corner and end:

| corner | end | IB_CP | R1 | Icp x R1, code 0 | Icp, 125 C over -40 C | Icp x R1, 125 C over -40 C |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | -40 C | 6.73 uA | 5.020 kOhm | 203.0 mV | 1.589 | 1.730 |
| tt_27C_1v80 | 125 C | 10.69 uA | 5.464 kOhm | 351.1 mV | | |
| ss_125C_1v71 | -40 C | 5.92 uA | 5.668 kOhm | 202.6 mV | 1.592 | 1.733 |
| ss_125C_1v71 | 125 C | 9.44 uA | 6.170 kOhm | 351.1 mV | | |
| ff_n40C_1v89 | -40 C | 7.89 uA | 4.317 kOhm | 203.5 mV | 1.581 | 1.721 |
| ff_n40C_1v89 | 125 C | 12.44 uA | 4.699 kOhm | 350.2 mV | | |

Icp x R1 spreads 0.45% over the corners at -40 C and 0.26% at 125 C, up-down mismatch stays
within -0.62% and +0.46% over every corner, end, code and VCTRL point (worst at ss_125C_1v71 and
125 C, code 3), and pump_start.py passes at every corner and end with both ramps (start-up node
at most 12.8 mV).

## Noise

With both sides on, as benches/noise.py runs the pump, the current noise into VCTRL at tt and
27 C is as follows (.noise, run by hand on a copy of that deck's pump part, schematic).

| pump | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|
| before, about 100 uA | 52.7 pA/rtHz | 22.2 pA/rtHz | 13.0 pA/rtHz |
| code 3, 88 uA | 48.7 pA/rtHz | 21.1 pA/rtHz | 13.1 pA/rtHz |
| code 1, 69 uA | 40.5 pA/rtHz | 17.5 pA/rtHz | 10.8 pA/rtHz |

Against its current the pump is 5 to 12% noisier than before. The mirror gates keep their MIM
capacitors (CIB, CBPC, CBN and CBNC), and C40 filters pg.

## Flat share

A flat share is added by two equal res_high_po_1p41 resistors from qa and from ra to VSS. The
OTA still holds qa at ra, so each side then carries VT ln 8 / R40 plus VBE / RB, and the slope
follows RB's length. With 1000 um each, Icp x R1 rises 1.39 to 1.40 times from -40 to 125 C
at the three corners (operating points of a trial netlist of the same core, IB_CP into a PMOS
diode). Note that such a core has a second state. With 500 um each, the operating point at tt
and 27 C came out at 1.7 uA with qa at 0.2 V, because the resistors carry the current before
the PNPs conduct. Every length tried must pass pump_start.py at every corner, and
MN48's threshold may have to move.

## Running

Both decks read the leaf netlists from build/ (`make netlist headers`), or from another folder
given with --build, and write their runs under --folder with signoff's start-up lines. Each
takes about a minute for the three corners on one thread.

sq_cp now has 54 MOSFETs against 36, and sq_bias 43 against 29 plus nine PNPs more, so every
bench that holds them runs a little slower.
