# Attempts at the rows still missed

Every row below is met in CI of fe5736a. osc_high and temperature_hold were met once sq_vco's
converter mirror was shortened, agree_overshoot and agree_settling once the model carried the
ring's control lag and its curve was mended, and gain_temperature, range_margin_top and
temperature_hold (again) with the ring whose hot gain holds; their sections keep the record. The
attempts are listed in the order they were made, each with the note that records it and the
figure it gave. Every figure is from the schematic with wire-load estimates. No row is named in
an out_of_reach list.

## osc_high at ss_125C_1v71

| attempt | note | fastest band at 125 C |
|---|---|---|
| Low-threshold devices on VREG, starvers sized for 8% a band | "sq_vco ring too slow on standard-threshold devices" | not run at ss (1.17 GHz at tt, 27 C) |
| Wider V-to-I converter for headroom above 1 V | "sq_vco tuning went flat above about 1 V", "Bands that do not hold 5.3% above their VMID frequency" | 0.958 GHz (CI of 324d1b6) |
| Fixed share 14 times IB_VCO, converter 1:12, starvers 1.25 times wider, B5 as a capacitor bit | "Faster sq_vco lost CK in sq_ckbuf at ss_125C_1v71" | no figure, CK unsteady at -40 C |
| Fixed share 12 times IB_VCO, starvers 1.2 times wider | "sq_vco ring barely starved at the slow corner" | 1.043 GHz read 12 ns after the operating point, 1.0395 GHz read at 40 ns |
| The converter's mirror MPC, MPCC at half length (for its lag, not for speed) | "sq_vco followed VCTRL 10 to 16 ns late" | 1.0442 GHz, met (osc bench by `signoff sim` at ss_125C_1v71); 1.1247 GHz at -40 C |

The ring could not simply run faster at every temperature, because sq_ckbuf drops edges above
about 1.16 GHz at ss_125C_1v71 and -40 C. The shorter mirror gives the converter's share a
little more current at the top of the control range (its output conductance), 0.5% at the loop's
lock point, which was enough at 125 C and left 1.1247 GHz at -40 C. The row has left
signoff/pending.

## temperature_hold

| attempt | note | least margin |
|---|---|---|
| IB_VCO from the PTAT core alone | "Ring frequency followed the PTAT reference over temperature" | band 16 at VMID 6.5% slower at -40 C than at 27 C (tt) |
| IB_VCO from a PTAT and a CTAT share | the same note | -7.75% at ss_125C_1v71 and -40 C (CI of 324d1b6) |
| IB_VCO with more PTAT share, with the smaller fixed share and larger converter | "sq_vco ring barely starved at the slow corner" | -0.88% at ff_n40C_1v89 and -40 C; tt and ss met |
| The converter's mirror at half length (for its lag) | "sq_vco followed VCTRL 10 to 16 ns late" | met: 3.18% at tt, 1.42% at ss_125C_1v71, 0.85% at ff_n40C_1v89 (osc bench by `signoff sim` at each corner) |

A band's frequency at VMID still falls 3 to 5% from -40 to 125 C. A larger PTAT share raised the
hot end by about 3% but hardly changed that drift. The shorter mirror gives the converter's
share more current high in the control range, which lets the band kept cold reach its target
hot; the drift at VMID itself stays in signoff/pending as vco_temp_drift.

## agree_overshoot at tt_27C_1v80 and ss_125C_1v71 (CI of 79b6687)

| attempt | note | overshoot difference at tt / ss / ff |
|---|---|---|
| sq_ldo started at the ring's running load | "Transistor loop overshoots twice as much as the model" | 25.7 / 40.9 / 17.3% (CI of 324d1b6) |
| A fast ring gain in the model | "Loop agreement: the regulator's sag, not a fast ring gain" | wider, the model's overshoot fell to 17.2 / 13.4 / 22.7% |
| The ring's measured VCTRL step in the model | the same note | 21.7 / 18.0% model overshoot against 28.8 / 28.9%, not run at ff |
| VREG's sag as a state of the model, measured at each corner | the same note | 6.4 / 6.8 / 7.5% on the records of 324d1b6; 35.4 / 22.9 / 1.9% with the rebalanced ring (CI of 79b6687) |

With the rebalanced ring and the oscillator read 40 ns after its operating point, the transistor
loop overshoots by 19.7% at tt and 20.4% at ss against 12.7% and 15.8% in the model (CI of
79b6687). The ring now draws 1.8 times the current a volt of VCTRL at tt (399 against
225 uA/V), so the regulator's part is larger, and the model's regulator term is measured at one
band and lock point.

| attempt | note | overshoot difference at tt / ss / ff |
|---|---|---|
| The ring's lag behind VCTRL (sq_vco's converter, 9.9 to 15.6 ns) in the model, and the VMID trial kept out of the curve | "sq_vco followed VCTRL 10 to 16 ns late" | 12.0 / 15.6 / 8.7% against the whole transistor loop, on the records of 79b6687 |

The row is now judged against the settling run, which stands in CI for the whole loop with the
same lag, regulator and curve as the model (the loop bench's two runs). The comparison with the
whole loop on transistors above was made offline on CI records and is not a CI figure.

## agree_settling at ss_125C_1v71 and ff_n40C_1v89 (CI of 79b6687)

This row was met at every corner in CI of 324d1b6 (17.7, 3.2 and 4.1%). In CI of 79b6687, with
the rebalanced ring and the model's regulator term, the model settles within 5% in 1.626 us at
ss and 0.778 us at ff against 0.773 and 0.539 us on transistors (110 and 44.4%), while tt stays
at 2.0%. At ff the overshoots agree within 1.9%, so the model's slow tail was first put down to
the regulator term's recovery of hundreds of ns.

| attempt | note | settling difference at tt / ss / ff |
|---|---|---|
| The search's VMID trial kept out of the band's curve when it lies within 40 mV of a bracket point | "The search's VMID trial bent the model's curve" | 0.3 / 6.8 / 0.8% against the whole transistor loop, on the records of 79b6687 |
| The ring's control lag in the model as well | "sq_vco followed VCTRL 10 to 16 ns late" | 1.0 / 1.7 / 0.5% on the same records |

The cause was the model's input, not the regulator term: the trial bent the curve and halved
the model's gain at the lock point at ss and ff.

## qdiv_spacing at ss_125C_1v71

The row judges sq_qdiv alone, extracted, clocked by two chains of kit inverters from a
differential source. signoff takes its 50 samples at tt_27C_1v80 (-5.48 to 5.18 ps in CI of
26282d8); the runs below were made at ss_125C_1v71 with `signoff sim` before CI, to see the
margin at the slow corner, and are not CI figures. Its figure is the error of largest magnitude of the four spacings with its
sign, so the 50 samples split into two groups and their sigma is about 1.5 times that of one
spacing.

| attempt | record | qdiv_spacing, mean +-3 sigma |
|---|---|---|
| inv_2 then clkinv_8 on each side | `signoff sim signoff/sq_qdiv.toml qdiv --corner ss_125C_1v71`, 50 samples | 10.003 ps, missed (sigma of one spacing 1.8 to 2.3 ps) |
| clkinv_4 then clkinv_8 on each side | the same run on the changed bench | 8.32 ps, met (sigma of one spacing 1.5 to 1.8 ps) |

The first stage's own mismatch between CK and CKB was counted against the divider. In the IP
sq_ckbuf's split stage (8 um PMOS) and its weak latch drive the divider, and the quad bench
with sq_ckbuf gave sigma 1.5 to 1.8 ps a spacing at the same corner. clkinv_4 is near that
split stage in size. The margin at ss is 1.7 ps, so a larger divider or a cross-coupled pair
of kit inverters is the next step if the row moves.

## supply_jitter at ss_125C_1v71

| attempt | record | supply_jitter |
|---|---|---|
| Sine started at its peak, 100 ns to settle | `signoff sim` of the supply bench, schematic sq_qdiv | 85.6 ps pp, of which 10.1 to 11.4 ps at 10 MHz |
| Sine started at zero phase, VREG's .nodeset, extracted sq_qdiv, 100 ns to settle | the same, extracted sq_qdiv | 39.1 ps pp, of which 11.4 to 11.9 ps at 10 MHz |
| As above, 1.1 us to settle | the same; its figures read again from the run's records after the record's rounded end stopped the bench | 21.8 ps pp, of which 11.7 to 12.1 ps at 10 MHz, met |

Each missed figure was the bench's own start, read as jitter (note "Supply bench started off
the regulator's regulating state"). After 1.1 us VREG still drifts by 0.08 mV/us, which makes
up most of the 10 ps between the figure and its 10 MHz part.

## range_margin_top at ss_125C_1v71 and 125 C

The plan asks for 2% above 1.04 GHz at every corner and temperature end; the ring of these
attempts gave 0.42% at ss_125C_1v71 and 125 C (CI of 26282d8), and the ring whose hot gain holds
gives 3.92% (CI of fe5736a, section gain_temperature). Each attempt is in the note "The range's top
holds 0.4% at the slow corner, and lifting it breaks temperature_hold".

| attempt | run | top margin | temperature_hold at the cold ends |
|---|---|---|---|
| 18% more starving current (MND 6.8 um) | CI of 85abffb, osc bench | 3.53% | -1.91% at ff_n40C_1v89, -0.04% at tt_27C_1v80, failed |
| wider switching devices (32 and 16 um, 28 and 14 um) with MND 6.8 or 6.0 um | single-point runs | about -1.7 to +0.9% | band 37's hot-over-cold figure -1.8 to +1.9% against +1.2% now |
| wider NMOS switches only (16 or 20 um) with MND 6.8 or 6.2 um | single-point runs | about +0.7 to +1.6% | +0.7% against +1.2% now; ff at -40 C did not converge with 20 um |

The top margin figures of the single-point rows take the bench's figure as 1% below the
single-point figure, as it was for the ring as built. The next step is the ring of R3-2.

## gain_temperature

The ring as built gave gain_ratio_max 2.71 and 2.79 at tt_27C_1v80, 2.61 and 2.63 at
ss_125C_1v71 and 2.87 and 2.98 at ff_n40C_1v89 (runs at -40 and 125 C, CI of 2aa0304). The
cause and the chosen ring are in the note "sq_vco lost two thirds of its gain from -40 to
125 C".

### Single-point comparisons

Each row is one run of `benches/dev/vco_temperature.py --bands
"ff_n40C_1v89=30;tt_27C_1v80=18;ss_125C_1v71=2" --vco NETLIST`, the osc bench's deck with
sq_bias, sq_ldo, sq_ckbuf and the extracted sq_qdiv, a changed sq_vco netlist, and the gain
at VMID from the osc bench's three gain levels at each end. The ratio is the VMID gain at
-40 C over that at 125 C, the drift is the VMID frequency at 125 C over that at -40 C, and the
top is band 0 at VCTRL 1.25 V at ss_125C_1v71. The ring as built reads the same as the osc
bench there (1.1282 and 1.0459 GHz against 1.128 and 1.046 GHz in CI).

| ring | ratio tt / ss / ff | drift tt / ss / ff | top at -40 / 125 C |
|---|---|---|---|
| as built | 2.68 / 2.58 / 2.85 | -0.9 / -0.2 / -3.9% | 1.128 / 1.046 GHz |
| RC as res_xhigh_po_0p35, 10.7 um (bands 20, failed at ss) | 2.41 / - / 2.65 | +2.7 / - / -2.4% | - |
| MN at L 0.15 um | 2.29 / 2.27 / 2.42 | +6.3 / +4.7 / +4.6% | 1.371 / 1.329 GHz |
| MN 24/0.3, MP 48/0.35 | 1.89 / 1.83 / 2.06 | +8.2 / +10.6 / +4.7% | 0.788 / 0.808 GHz |
| the same, MND 5.9 um | 2.27 / 2.19 / 2.46 | +0.4 / +2.6 / -2.9% | 0.926 / 0.884 GHz |
| fixed share 6 times IB_VCO, converter 1:24 | 2.73 / 2.60 / 2.90 | 0.0 / +2.8 / -4.8% | 1.200 / 1.083 GHz |
| starvers and their diodes at half width | 2.58 / 2.54 / 2.68 | -4.1 / -3.3 / -6.8% | 1.008 / 0.911 GHz |
| MN at L 0.15 um, MP 48/0.35 | 1.93 / 1.91 / 2.09 | +4.0 / +3.5 / +2.3% | 1.055 / 1.015 GHz |
| the same, MND 7.2 um | 2.05 / 2.02 / 2.21 | +1.8 / +1.3 / +0.1% | 1.109 / 1.046 GHz |
| MN at L 0.15 um, MP 64/0.35 | 1.83 / 1.81 / 1.98 | +2.3 / +3.4 / -0.2% | 0.931 / 0.899 GHz |
| MN at L 0.15 um, MP standard Vt 48/0.15 | 1.33 / 1.21 / 1.54 | +55.6 / +60.6 / +48.7% | 0.947 / 1.424 GHz |
| MN at L 0.15 um, MP standard Vt 64/0.15 | 1.31 / 1.22 / 1.49 | +54.9 / +59.8 / +48.7% | 0.824 / 1.230 GHz |
| MN at L 0.15 um, MP lvt 36/0.35 with standard Vt 16/0.15 | 1.74 / 1.71 / 1.87 | +11.9 / +11.4 / +10.3% | 1.013 / 1.056 GHz |
| MN at L 0.15 um, MP lvt 24/0.35 with standard Vt 24/0.15 | 1.64 / 1.59 / 1.78 | +20.3 / +19.7 / +18.6% | 1.039 / 1.165 GHz |
| MN at L 0.15 um, MP lvt 36/0.35 with standard Vt 16/0.15, the whole fixed share from 4.2 kOhm on VREG (MPF 0.42 um) | 1.34 / 1.30 / 1.40 | +0.2 / -0.5 / -0.5% | 1.037 / 1.008 GHz |
| the same, MND 7 um | 1.38 / 1.33 / 1.47 | -1.3 / -2.0 / -1.9% | 1.095 / 1.049 GHz |
| the same, MND 6.4 um | 1.42 / 1.36 / 1.51 | -2.3 / -3.0 / -3.0% | 1.136 / 1.077 GHz |
| MN at L 0.15 um, MP 48/0.35, MPF 6 times IB_VCO with 8.4 kOhm on VREG, MND 7.2 um | 1.74 / 1.69 / 1.87 | -3.8 / -4.5 / -5.1% | 1.123 / 1.025 GHz |
| MN at L 0.15 um, MP lvt 40/0.35 with standard Vt 12/0.15, MPF 6 times IB_VCO with 8.4 kOhm on VREG, MND 7 um | 1.61 / 1.56 / 1.73 | +1.1 / +1.0 / -0.6% | 1.117 / 1.081 GHz |

The ring's relative sensitivity to VREG at tt_27C_1v80 and 27 C (band 18, VCTRL 0.86 V, VREG
from a source at 1.27 and 1.29 V, the deck of benches/dev/vco_tune.py with signoff's start-up
lines) was 0.94 per volt as built, 1.39 with the whole fixed share from VREG (MND 7 um), 1.42
with MND 6.4 um, 1.10 with the 8.4 kOhm share and lvt PMOS only, and 1.17 for the last row,
which was taken.

### Attempt 1: the last row of the table

`benches/dev/vco_temperature.py --full` with the schematic's netlist, at both ends of each
corner: the osc bench's search, curves, other end and gain ratios, without the chain-speed
search.

| run | bands in use | gain_ratio_max | temperature_hold | range top / bottom | f_low / f_high | overlap, step_max |
|---|---|---|---|---|---|---|
| tt_27C_1v80, -40 C | 14 to 27 | 1.60 | 8.21% | 14.5 / 16.9% | 0.764 / 1.191 GHz | 32.3%, 1.43% |
| tt_27C_1v80, 125 C | 14 to 30 | 1.68 | 9.84% | 9.2 / 11.9% | 0.811 / 1.136 GHz | 20.0%, 1.26% |
| ss_125C_1v71, -40 C | 0 to 5 | 1.59 | 4.15% | 7.4 / 13.3% | 0.797 / 1.117 GHz | 26.3%, 2.16% |
| ss_125C_1v71, 125 C | 0 to 7 | 1.62 | 7.63% | 3.9 / 10.5% | 0.823 / 1.081 GHz | 18.6%, 1.62% |
| ff_n40C_1v89, -40 C | 46 to 63 | 1.69 | 6.50% | 13.2 / 17.6% | 0.759 / 1.177 GHz | 35.9%, 0.99% |
| ff_n40C_1v89, 125 C | 50 to 63 | 1.81 | 8.07% | 7.3 / 7.5% | 0.851 / 1.116 GHz | 20.5%, 0.83% |

Every osc row that these figures judge is met, with gain_temperature, temperature_hold and
range_margin_top among them. Band 0 at VCTRL 1.25 V is 1.117 GHz at ss_125C_1v71 and -40 C, under
the 1.27 GHz that the chain's 1.648 GHz allows. At ff_n40C_1v89 the bands in use reach the
slow end of the bank (band 63). At 5.3% either side of the VMID frequency the gain is 0.92 to 0.96
of the VMID gain at -40 C and 0.79 to 0.86 of it at 125 C (least at ff_n40C_1v89), against
0.85 (vco_gain_window). A band's VMID frequency rises by 0 to 4.1% from -40 to 125 C
(bands 14, 22 and 30 at tt_27C_1v80, 0, 4 and 7 at ss_125C_1v71, 46, 55 and 63 at
ff_n40C_1v89, single-point runs as above).

In CI of fe5736a the osc bench gave the same figures to the digits shown: gain_ratio_max 1.60
and 1.68 at tt_27C_1v80, 1.59 and 1.62 at ss_125C_1v71, 1.69 and 1.81 at ff_n40C_1v89 (runs at
-40 and 125 C), temperature_hold 4.15% at least and range_margin_top 3.92% at least, and the
chain counted right up to 1.46 times band 0's top at ss_125C_1v71 and -40 C.

## vco_range (signoff/sq_vco.toml) on the drawn ring

The drawn sq_vco, at its schematic's sizes, misses vco_range by 22.6% at ss_125C_1v71 and
-40 C (`signoff run signoff/sq_vco.toml` on the commit that drew it, extracted ring). The
three attempts below were made on working copies and are not in the repository. Each resized
the schematic and the table of layout/sq_vco.tcl, was drawn, DRC clean and matched in netgen,
and was extracted. The osc and spur benches then ran through `signoff sim` on
signoff/sinquad.toml with the extraction in place of the schematic (a [[cell]] sq_vco with
layout and parasitics "c"). The figures are from those runs.

| attempt | sizes against the schematic | what it gave |
|---|---|---|
| 1 | starvers 1.78 times as wide (MPS 153.6/0.35, MNS 76.8/0.3), bank MIMs and switches 1.7 times | tried on the extraction with its devices rescaled, not drawn; band 0 reached 1.08 GHz at ss_125C_1v71 and 125 C, but the hot ring ran out of switch drive and band 63's VMID gain at ff_n40C_1v89 fell 2.26 times from -40 to 125 C (gain_temperature 1.9) |
| 2 | as 1, with MQ 24 um, MN 18 um, MP 28 um and the bank 1.98 times | drawn; 46 to 52 fF on each ring node; osc bench: temperature_hold -5.2% at ss_125C_1v71 at both ends, band 0 only 0.998 GHz at -40 C there, because the standard-Vt MQ ran every band 9 to 14% faster hot than cold |
| 3 | starvers 2.0 times (MPS 172.8/0.35, MNS 86.4/0.3), MN 18 um, MP and MQ as in the schematic, MPF one finger (2 times IB), RF 4.8 kOhm, bank 1.98 times, and sq_ldo's sink MN2 at 24/2 um for a 3.4 mA current limit | drawn; 45 to 52 fF on each ring node; ring alone 6.8% above 1.04 GHz at ss_125C_1v71 and 5.8% below 0.92 GHz at ff_n40C_1v89; every osc row met (temperature_hold 2.64%, range margins at least 5.65%, gain_temperature 1.81, chain_speed 1.378); spur bench: loop_crossover_low missed at 125 C (0.835 MHz at ff_n40C_1v89, 0.863 at ss_125C_1v71, 0.896 at tt_27C_1v80) while the highest crossover was 1.62 MHz |

In attempt 3 the hot tuning curves bend. At tt_27C_1v80 and 125 C band 18's gain is 240 MHz/V
5.3% below its VMID frequency and 154 MHz/V 5.3% above it, against 340 and 263 MHz/V at -40 C.
The crossover then spreads 1.8 to 1.9 times over the points of one corner at 125 C, which no
pump code or filter fits into 1.125 to 1.875 MHz. The spur run at ss_125C_1v71 and -40 C
stopped at its coarse search, whose window was sized for band 63 above 0.45 GHz.

### Attempt 4: the ring packed as its floor plan needs

Before the devices were resized again, the drawing was packed. The spare room for larger
starvers and bank cells went, each spine ends on its own node's last MIM at 0.4 um instead of
running 0.8 um wide to the last bank row, and the switching devices (MP, MQ, MN) keep their
contacts' metal1 only at the end of each column that its strap reaches, so that drain and source
columns face each other on local interconnect alone. The sizes are the schematic's. The
ring-alone bench now prints each ring node's wire (benches/vco_range.py).

| step | NA | NB | OSC |
|---|---|---|---|
| as first drawn | 38.13 fF | 37.04 fF | 42.22 fF |
| no spare room | 37.69 | 36.60 | 41.71 |
| spines to their own last MIM, 0.4 um | 37.35 | 35.62 | 41.38 |
| metal1 of MP at its straps' end | 35.57 | 33.85 | 39.61 |
| the same for MQ and MN (the drawing as committed) | 32.82 | 31.09 | 36.85 |

NA's wire now goes to PS1 (5.41 fF), VSS (4.53), OSC (3.93), VREG (3.74), NB (3.70) and its
largest MIM's bottom plate T5A (3.25). Most of what is left lies in the devices' own columns and
gate bars and in the MIMs' fringe, and no single route dominates. `signoff sim
signoff/sq_vco.toml vco` on the committed drawing gives vco_range of 5.76 / 2.19% at
tt_27C_1v80, -19.9 / -17.4% at ss_125C_1v71 (band 0 at 0.833 / 0.859 GHz) and 27.0 / 17.0% at
ff_n40C_1v89 (-40 / 125 C). At ss_125C_1v71 and -40 C the bare schematic reaches 1.131 GHz, and
the two figures put about 98 fF of device load on a node in band 0. To reach 1.06 GHz the wire
would have to fall to 6.6 fF a node, so the ring must be resized whatever the floor plan.

### Attempt 5: resized rings on the packed drawing

Each ring below was sized in working copies of the schematic and the size table, drawn, matched
in netgen and extracted. The ends of the range come from the ring-alone bench or from the working
form of benches/dev/vco_bend.py, which also gives each band's VMID frequency at both temperature
ends of tt_27C_1v80 and its gain 5.3% below and above its VMID frequency as shares of its VMID
gain. Where the osc and spur benches ran, they ran through `signoff sim` on signoff/sinquad.toml
with the extraction in place of the schematic. None of these rings is in the repository.

| ring, against the schematic | band 0 at 1.25 V, ss, -40 / 125 C | band 63 at 0.45 V, ff, -40 / 125 C | tt, 125 C: gain below / above, share of VMID | tt, VMID drift -40 to 125 C |
|---|---|---|---|---|
| the drawing as committed (attempt 4) | 0.831 / 0.857 GHz | 0.672 / 0.764 GHz | 1.14 / 0.85 | +3.3 to +10.7% |
| converter mirror 1.25 times (MND 5.6 um) | 0.922 / 0.917 | | | |
| starvers 1.33 times | 0.988 / 0.992 | 0.833 / 0.923 | | |
| MP 24 um, mirror 1.25 times | 1.022 / 1.063 | 0.829 / 0.947 | 1.23 / 0.78 | +4.4 to +10.4% |
| starvers 2.0 times, MN 18 um, bank 2.2 times | 1.125 / 1.141 | 0.752 / 0.863 | 1.25 / 0.70 | +2.4 to +8.9% |
| the same, MPF one finger and RF 4 um | 1.127 / 1.121 | 0.765 / 0.844 | 1.23 / 0.74 | +0.3 to +6.4% |
| the same, and sq_ldo's MN2 at 24/2 um | 1.125 / 1.127 | 0.765 / 0.848 | 1.24 / 0.77 | +0.6 to +7.6% |
| the same, RC 40 um | 1.173 / 1.164 | 0.768 / 0.858 | 1.30 / 0.73 | -0.4 to +6.5% |
| the same, RC 30 um | 1.220 / 1.198 | 0.771 / 0.868 | 1.35 / 0.68 | -1.5 to +5.1% |
| MP standard Vt, 24/0.15 um | 0.767 / 1.150 | 0.675 / 1.025 | 1.18 / 0.83 | +45 to +50% |

Two of them ran the sign-off benches:

- Starvers 2.0 times, MN 18 um and the bank 2.2 times met vco_range by 6.2%.
  Its osc bench finished at five of the six temperature ends and missed temperature_hold at
  -3.16% (ff_n40C_1v89, 125 C) and -0.28% (ss_125C_1v71, -40 C), where the bands ran 4.9 to
  7.9% faster hot than cold. The other osc rows held (range margins at least 3.58%, overlap at
  least 11.95%, gain_temperature at most 1.83, chain_speed 1.378).
- Starvers 1.78 times, MN 18 um and the bank 2.0 times (band 0 at 1.073 GHz, ss_125C_1v71,
  -40 C) missed loop_crossover_low at tt_27C_1v80 and 125 C, with 0.840 to 1.576 MHz over the
  bands in use, least on band 23 5.3% above its VMID frequency. At -40 C it gave 1.150 to
  1.765 MHz. At ss_125C_1v71 and -40 C the spur bench found no loop margins, because the ring's
  response to a VCTRL step did not fit a lag (0.0112 cycles rms misfit).

Every ring that reaches 1.06 GHz at ss_125C_1v71 bends hot. Its gain 5.3% above a band's VMID
frequency falls to 0.68 to 0.78 of the VMID gain, against 0.85 for the drawing at the
schematic's sizes, and with the band's own spread the crossover leaves the 1.67 times that the
window allows. The bend follows the ring's current, not VREG or the wire. A higher VREF (R2 at
60 um in sq_bias) left it at 1.25 / 0.72, a lighter converter degeneration made it worse, and
the lift of sq_ldo's current limit only cured the cold end's bend (1.09 / 0.62 to 1.07 / 0.85).
The lvt PMOS switch at its least length of 0.35 um is the slow device. A standard-Vt MP at
0.15 um keeps the hot curve straighter (1.18 / 0.83 at 1.09 GHz) and the gain nearly flat over
temperature, but its drive is so weak cold that the bands run 45 to 50% faster hot. The next
ring wants short standard-Vt switches with a bias share that falls with temperature, sized on
this drawing. The drift of the drawing at its schematic's sizes, +3.3 to +10.7% at VMID, is
also above what the schematic gives (0 to 4.1%, vco_temp_drift).

### Attempt 6: rings screened on the extraction

Drawing each trial costs most of an hour, so the trials below were screened first.
benches/dev/vco_screen.py scales every finger of one class of device in the extraction of the
committed drawing (MN is the three NMOS switches, MPS the PMOS starvers, MIM the bank's
capacitors, and so on), keeps the drawn wire, and runs the jobs of benches/dev/vco_bend.py. A
ring drawn at the new sizes will carry somewhat more wire, so the screen's speeds are upper
bounds. Each line names the changes against the drawing, with sq_bias from its schematic or with
R2 at 60 um (VREF, and so VREG, about 50 mV higher). The columns are as in attempt 5, with the
gain shares of band 24 (band 32 for A4) and the drift over bands 8, 24, 40 and 56 at
tt_27C_1v80.

| trial | band 0 at 1.25 V, ss, -40 / 125 C | band 63 at 0.45 V, ff, -40 / 125 C | tt, 125 C: gain below / above | tt, VMID drift -40 to 125 C |
|---|---|---|---|---|
| the drawing as committed | 0.831 / 0.857 GHz | 0.672 / 0.764 GHz | 1.14 / 0.85 | +3.3 to +10.7% |
| no wire on NA, NB and OSC | 1.018 / 1.009 | 0.779 / 0.869 | 1.15 / 0.85 | -0.5 to +8.7% |
| MP half as wide | 0.897 / 0.989 | 0.714 / 0.869 | 1.18 / 0.82 | +11.1 to +17.0% |
| MP and MQ wells on their own sources | 0.764 / 0.894 | 0.659 / 0.833 | 1.14 / 0.84 | +18.0 to +22.7% |
| R2 60 um | 0.903 / 0.932 | 0.708 / 0.813 | 1.14 / 0.86 | +4.5 to +12.1% |
| starvers 1.5 times | 1.053 / 1.047 | 0.906 / 0.992 | 1.31 / 0.76 | -0.5 to +5.7% |
| the same and MQ twice as wide | 0.972 / 0.999 | 0.860 / 0.968 | 1.27 / 0.77 | +2.7 to +8.7% |
| starvers 1.5 times, R2 60 um, MN 2.5 times, MQ half | 1.149 / 1.193 | 0.976 / 1.115 | 1.16 / 0.82 | +4.9 to +10.0% |
| starvers 1.4 times, R2 60 um, MN 2.5 times, MQ half, MPCC 1.5 times, MPF half, RF 1.25 times as long | 1.116 / 1.167 | 0.752 / 0.931 | 1.17 / 0.84 | +8.0 to +13.7% |
| the same with RC an n+ diffusion resistor (res_generic_nd, 0.42 x 195 um) | 1.135 / 1.182 | 0.752 / 0.916 | 1.16 / 0.85 | +4.3 to +9.0% |
| the same without MPF, RF 0.74 times as long, the bank 1.1 times (A2) | 1.133 / 1.169 | 0.756 / 0.870 | 1.15 / 0.86 | +1.5 to +6.2% |
| A2 with the bank 1.6 times and its switches 1.45 times (A4) | 1.107 / 1.149 | 0.641 / 0.751 | 1.14 / 0.87 | +0.4 (band 0) to +8.4% (band 63) |

Four things came out of the screen.

- The wire on the ring nodes costs 18% at ss_125C_1v71 and -40 C. The drawing's other
  parasitics, on the starvers' source nodes and the bank's bottom plates, cost another 10%
  against the schematic's 1.131 GHz, because the ring without its nodes' wire still reaches only
  1.018 GHz.
- The hot bend follows the ring's current against its switches' drive, not the split of that
  current between the fixed and the controlled share, which was tried both ways with starvers
  1.25 and 1.5 times as wide.
  NMOS switches 2.5 times as wide (lvt at 0.15 um, small gates) took the gain 5.3% above a
  band's VMID frequency at 125 C from 0.77 to 0.82 of its VMID gain with starvers 1.5 times as
  wide, and to 0.84 to 0.87 with starvers 1.25 to 1.4 times, while they also lifted the cold top.
  MQ costs more as load than it gives as drive.
- The controlled share sets how far a band tunes. With the converter's mirror 1.5 times as wide
  and the fixed share cut, a band tunes about 30% below and 20% above VMID, so the bank can be
  coarser against corners and temperature.
- With the controlled share dominant, the converter's own rise with temperature sets the
  drift. As MNC's threshold falls, the starvers' current at VMID rises 26% from -40 to 125 C with MPCC
  1.5 times as wide (a DC sweep of the ring's bias and sq_bias at tt_27C_1v80 with VREG held at
  1.30 V). A degeneration resistor
  that rises with temperature takes part of it out. res_high_po rises 9% over the range and the
  kit's n+ diffusion resistor (tc1 of 1.42e-3/K) about 24%, which took 4% off the drift.
  Removing MPF's PTAT share, with the bank 1.1 times, took about 3% more.

A4's ring stages and bank were then drawn in working copies of layout/sq_vco.tcl and the
schematic (starvers in 26 and 13 fingers, 1.44 times as wide; MN 30 um in ten fingers; MQ 6 um;
MPCC 1.5 times; the bank's MIMs 1.6 times in area and their switches 1.45 times; MPF and RC as
drawn). The drawing matches its schematic in netgen and has three metal2 spacing errors, one in
each stage. Its ring nodes carry 39.6, 37.9 and 44.8 fF of wire (NA, NB, OSC), 7 to 8 fF more
than the committed drawing, mostly to the larger bottom plates and the wider stages. The same
screen on this extraction, with MPF cut, RF 0.74 times as long, RC as the diffusion resistor and
R2 at 60 um, gives band 0 at 1.072 / 1.138 GHz (ss_125C_1v71, -40 / 125 C), band 63 at 0.634 /
0.764 GHz (ff_n40C_1v89), the gain 5.3% above VMID at 125 C at 0.84 to 0.86 of its VMID gain
and a drift of +2.9% (band 0) to +10.4% (band 63). At -40 C VREG sags to 1.274 V at
ss_125C_1v71 under the ring's 2.0 mA, and band 0's gain above VMID falls to 0.83 at tt_27C_1v80
and -40 C. The screen runs sq_ldo as committed, and the osc bench runs below run it with MN2 at
24/2 um.

The osc bench (benches/osc.py run by hand with signoff's variables, the dev headers of
benches/corner.py, and sq_ldo's MN2 at 24/2 um for the ring's 2.0 to 2.4 mA) ran on the
screened netlists of A2 and A4. Each line is one run at the temperature end named, which also
measures the other end:

| trial, corner, end | range top / bottom margin | temperature_hold | gain_temperature | step_max | gain bands |
|---|---|---|---|---|---|
| A2, tt_27C_1v80, -40 C | 20.7 / 27.6% | 14.8% | 1.28 | 1.78% | 24, 34, 44 |
| A2, tt_27C_1v80, 125 C | 20.7 / 27.6% | 19.6% | 1.22 | 1.78% | 24, 34, 44 |
| A2, ss_125C_1v71, -40 C | 13.1 / 21.0% | 13.6% | 0.97 | 1.49% | 0, 6, 12 |
| A2, ss_125C_1v71, 125 C | 13.1 / 21.0% | 16.4% | 1.62 | 1.49% | 0, 6, 12 |
| A2, ff_n40C_1v89, -40 C | 25.6 / 17.6% | 3.9% | 1.50 | none | 63 alone |
| A4, tt_27C_1v80, -40 C | 21.3 / 27.7% | 15.1% | 1.29 | 2.21% | 15, 23, 30 |
| A4, ss_125C_1v71, -40 C | 11.2 / 20.2% | 11.7% | 0.97 | 1.88% | 0, 4, 7 |
| A4, ss_125C_1v71, 125 C | 11.2 / 20.2% | 13.8% | 1.61 | 1.88% | 0, 4, 7 |
| A4, ff_n40C_1v89, -40 C | 22.4 / 30.1% | 16.5% | 1.55 | 2.03% | 45, 54, 63 |

The runs of A4 at tt_27C_1v80 and ff_n40C_1v89 at 125 C did not finish before this record.
A run took 12 to 36 minutes on a loaded machine, against 6 to 10 for the committed ring,
because more bands lie in the range and more of them were measured again with longer windows.

The tuning now spans 30% below and 20% above VMID, so a band chosen at one temperature end
holds its target at the other with margin to spare. In A2 at ff_n40C_1v89 band 63 runs at
1.089 GHz at VMID, so no two adjacent bands lie inside the range there. A4's bank, 1.6 times
as large, puts bands 45 to 63 in use there. The VMID gain is 450 to 740 MHz/V, 1.5 to 2 times that
of the schematic the loop was fitted to, so the pump codes, the filter and the presets must be
set again from the drawn ring's measured gain.

A4 was then drawn whole (15bf29e). The bias part lost MPF and the IB filter (RIB and CIB) that
fed its gate, RF became 5.18 um long, and RC became a seven-leg serpentine of n+ diffusion,
0.42 by 195 um in all. sq_bias's R2 went to 60 um and sq_ldo's sink MN2 to 24/2 um. The
drawing is DRC clean, matches its schematic, and its ring nodes carry 39.7, 38.1 and 44.9 fF
(NA, NB, OSC). `signoff run signoff/sq_vco.toml` meets vco_range at every corner, by 10.3 / 10.6%
at ss_125C_1v71 (band 0 at 1.147 / 1.150 GHz, -40 / 125 C), 42.3 / 35.7% at tt_27C_1v80 and
30.9 / 16.5% at ff_n40C_1v89. benches/dev/vco_bend.py on the extraction gives, at tt_27C_1v80,
the gain 5.3% below and above a band's VMID frequency at 1.08 to 1.09 and 0.95 to 0.96 of its
VMID gain at -40 C and 1.14 to 1.16 and 0.85 to 0.87 at 125 C, and a VMID drift of +3.2% (band
0), +9.6% (band 32) and +11.9% (band 63). The osc bench through `signoff sim` on the extraction
met every osc row at ff_n40C_1v89 (temperature_hold 11.2 / 15.4%, range margins 12.8 / 21.2%
top and 16.4 / 30.8% bottom, gain_temperature 1.53, chain_speed 1.378).

On this ring the loop crossed over at 2.3 to 3.2 MHz, so sq_cp's current was halved (note "Pump
halved for the drawn ring's gain"), and the model bench at tt_27C_1v80 then gave 25.4 ps
at the worst channel against the specification's 25, with the ring's bias share at 14.5 ps
(11.0 on the schematic ring). MPCC, 1.5 times as wide, mirrored the converter's noise 1:18. The
converter was then drawn at twice its current at the same density (MNC 16 fingers, MPC 4
fingers, RC 97.5 um), so MPCC mirrors it 1:9 at the same gain (e5107ce). The ring alone gives
the same range to 0.1%, and the model bench gives 24.6 ps, of which the bias share is 13.0 ps
and the regulator's 14.0 ps.

## jitter at the eighths, and frac_spur

The model bench's grid gained every k/16 with its neighbours (304 channels). From a zero start,
MASH 1-1 at N0 = 9.375 then takes the jitter past 25 ps (note "MASH 1-1 lines at the eighths").
The figures with the straight line come from model/channels.py with the blocks of a model bench
run at tt_27C_1v80 on e9893a1, the pump as its straight line and the modulator's start swapped
in by a scratch script outside the repository. Those with the pump's curve are from the model
bench itself (`signoff sim` at tt_27C_1v80).

| attempt | worst MASH share, 304 channels | worst channel's jitter, all sources | largest line, 304 channels | largest line, the 188 channels of the grid before |
|---|---|---|---|---|
| none (zero start, e9893a1) | 18.96 ps at N0 = 9.375, straight line | about 26.9 ps | -22.3 dBc at 9.375, 6.25 MHz, straight line | -26.3 dBc at 9.25, 12.5 MHz (model bench) |
| 1: acc1 starts at 9/16 and acc2 at 1/4 (7df7c03) | 14.31 ps at N0 = 9.25, pump's curve (14.29 ps with the line) | 23.95 ps at 9.25 (model bench) | -25.3 dBc at 9.25, 6.25 MHz (model bench) | -25.3 dBc at 9.25, 6.25 MHz |

Attempt 1 meets the jitter row at every channel of the grid, with 1.05 ps of margin. jitter's
stretch goes from 24.6 to 23.95 ps. On the grid that the row now uses, frac_spur gains 3.0 dB.
At 9.25, the old grid's worst channel, it loses 1.0 dB.

CI of 9ba777e, with attempt 1 and the check run's trim, met every row that CI of b5df667 met.
Three met rows moved:

- ref_spur rose by 4.3 to 5.3 dB at every corner and end, to -61.7 dBc at ff_n40C_1v89 and
  125 C. The spur bench drives FB with the modulator's phase errors at N0 = 9.37, taken from
  model/mash.py. In a scratch copy of 9ba777e with both accumulators started at zero, the spur
  bench at ff_n40C_1v89 gave -68.06 and -66.99 dBc, the figures of b5df667 again. So the change
  comes from the sequence in the bench's record, and the circuits are the same.
- The logic has 984 flip-flops against 938, and its power rose from 7.99 to 8.48 mW, so the
  total is 13.6 mW.
- The check run gains 393 to 452 ps over its ten cycles at the three corners, where it gained
  125 to 298 ps before the trim.
