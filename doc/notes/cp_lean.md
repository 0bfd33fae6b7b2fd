# Pump redrawn around one 100 uA reference

## Design

The 10 uA from IB is mirrored once, by MPR, into a reference branch of 100 uA (MPR, MPRC, MN0C,
MN0). The up source (MP1, MP1C) and the down sink (MN1, MN1C) are exact copies of those four
devices, with the same W, L and nf, so each output copies its reference 1:1 and the up/down
match no longer depends on the model's current per finger. HOLD pulls the cascode gates to the
rails (MPK on VBPC, MNK on VBNC), which turns both outputs off, and the hold switch ties VCTRL
to VMID as before. The steering switches are driven by four local inverters, so the PFD still
sees small gates on UP, UPB, DN and DNB. The cell has 36 MOSFETs.

## Failure

The first cut had 78 MOSFETs, and 40 of them were ten repeated units in each of MP1, MP1C, MN1
and MN1C. The whole loop on transistors (about 520 MOSFETs) took about 14 ms a step, twice what
CI can afford, and the pump alone cost 0.91 ms a step in a 1 us pulsed run.

## Cause

The units were the fix for the per-finger mismatch of nfet_01v8 (see Pump mirror ratio set by
finger count). Every output took its own 10x step from a one-unit reference, so the ratio had to
be built from repeated instances. The gated NOR and NAND drivers added 16 more devices only to
force the switches in HOLD.

## Fix

- We take the 10x step once, in MPR (80/0.5 um, nf=20, against MP0 at 6.2/0.5 um, nf=2). PMOS
  current per finger does not move with nf, and an error in this step only scales both outputs.
- MN0 and MN1 are both 30/0.5 um with nf=10, and MPR, MPRC, MP1 and MP1C are all 80/0.5 um
  with nf=20.
- HOLD acts on the cascode gates instead of the switch drivers, and each driver became an
  inverter.

Driving the switch gates straight from the PFD pins was tried first (28 MOSFETs). It moved the
charge at zero phase error from -0.4 fC to -3.6 fC (a 37 ps static offset), because the PFD's
inv_2 edges inject differently from the local drivers, so the inverters were kept.

## Results

Schematic, DC bench, up and down currents in uA and their mismatch:

| corner | VCTRL | up | down | mismatch |
|---|---|---|---|---|
| tt_27C_1v80 | 0.45 V | 98.57 | 98.27 | 0.30% |
| tt_27C_1v80 | 0.85 V | 98.55 | 98.69 | -0.15% |
| tt_27C_1v80 | 1.25 V | 98.44 | 98.75 | -0.32% |
| ss_125C_1v71 | 0.45 V | 101.30 | 100.78 | 0.52% |
| ss_125C_1v71 | 0.85 V | 101.27 | 101.34 | -0.07% |
| ss_125C_1v71 | 1.25 V | 100.42 | 101.39 | -0.96% |
| ff_n40C_1v89 | 0.45 V | 94.54 | 94.26 | 0.30% |
| ff_n40C_1v89 | 0.85 V | 94.52 | 94.73 | -0.22% |
| ff_n40C_1v89 | 1.25 V | 94.44 | 94.84 | -0.42% |

The mismatch is within 0.08 percentage points of the first cut at every point. Other figures:

| figure | first cut | redrawn | bench, corner |
|---|---|---|---|
| MOSFETs | 78 | 36 | |
| pump alone, time a step | 0.91 ms | 0.46 ms | 1 us pulsed run, tt_27C_1v80 |
| off leakage, idle | 43 pA | 43 pA | DC, ss_125C_1v71 |
| leakage in HOLD with UP or DN high | 43 pA | 0.44 nA | DC, ss_125C_1v71 |
| HOLD settling to 10 mV from 0.45 / 1.25 V | 7.19 / 8.79 us | 7.19 / 8.79 us | hold, tt_27C_1v80 |
| currents within 1% after HOLD falls | 0.09 us | 0.45 us | hold, tt_27C_1v80 |
| slope of charge against phase error | 96.95 uA | 97.26 uA | gain, tt_27C_1v80 |
| worst departure from a straight line | 0.48 fC | 0.42 fC | gain, tt_27C_1v80 |
| charge at zero phase error | -0.35 fC | 0.49 fC | gain, tt_27C_1v80 |
| supply current, idle | 156 uA | 245 uA | DC, tt_27C_1v80 |

Both gain runs used the same sq_pfd netlist. The charge is monotonic from -2 to +2 ns with no
dead zone, and the slope within 0.2 ns of zero is 100.5 uA.

## Costs

- The reference branch draws 90 uA more, so the cell takes 0.44 mW against 0.28 mW. That is
  above the 0.2 mW in the block table, which the dumped 100 uA alone nearly uses up.
- After HOLD falls the cascode bias needs about 0.45 us to return, because MP4 and MN3 recharge
  the decoupling capacitors with 5 uA. HOLD falls once, at the start of acquisition, so only
  the first 0.45 us of it run with a weak pump.
- In HOLD the leakage into VCTRL reaches 0.44 nA at ss_125C_1v71 when DN is high, through the
  wide MN1C with its gate at VSS. VCTRL is held at VMID then, so it has no effect.

## With sq_bias and sq_pfd at three corners

benches/pump.py drives sq_cp from sq_pfd, takes IB and VMID from sq_bias, and holds VCTRL through
10 Ohm. Currents are read 2 to 4.5 ns after the held side turns on (see Pump current drifts when
one side stays on). Schematic, in uA:

| corner | VCTRL | up | down | mismatch |
|---|---|---|---|---|
| tt_27C_1v80 | 0.45 V | 100.45 | 100.09 | 0.35% |
| tt_27C_1v80 | 0.85 V | 100.45 | 100.52 | -0.07% |
| tt_27C_1v80 | 1.25 V | 100.70 | 100.48 | 0.22% |
| ss_125C_1v71 | 0.45 V | 111.94 | 111.20 | 0.67% |
| ss_125C_1v71 | 0.85 V | 111.95 | 111.94 | 0.01% |
| ss_125C_1v71 | 1.25 V | 110.64 | 111.62 | -0.89% |
| ff_n40C_1v89 | 0.45 V | 95.71 | 95.36 | 0.36% |
| ff_n40C_1v89 | 0.85 V | 95.70 | 95.84 | -0.14% |
| ff_n40C_1v89 | 1.25 V | 96.09 | 95.74 | 0.36% |

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| VMID | 0.858 V | 0.815 V | 0.900 V |
| reset pulse | 411 ps | 554 ps | 306 ps |
| leakage, both clocks stopped, worst over VCTRL | 1.9 pA | 43 pA | 4.2 pA |
| slope of charge against phase error, -0.4 to +0.4 ns | 99.8 uA | 111.1 uA | 95.0 uA |
| slope within 0.1 ns of zero | 100.2 uA | 111.5 uA | 95.3 uA |
| charge at zero phase error | 1.55 fC | 0.39 fC | 1.33 fC |
| worst departure from a straight line | 0.05 fC | 0.05 fC | 0.06 fC |

The charge rises monotonically at every corner, so there is no dead zone. At ss_125C_1v71 the
current is 10.5% above the 101.3 uA that the DC bench gives with an ideal 10 uA sink, so the
spread of 96 to 112 uA over the corners comes from the IB of sq_bias and not from the pump.
