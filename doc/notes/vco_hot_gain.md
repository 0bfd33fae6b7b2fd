# sq_vco lost two thirds of its gain from -40 to 125 C

## Symptom

The osc bench gave each gain band's VMID gain at -40 C as 2.6 to 3.0 times its gain at 125 C
(gain_ratio_max 2.71 to 2.98 over the corners, CI of 2aa0304, schematic), against 1.9. The
same runs left temperature_hold at -0.31% at ff_n40C_1v89 and -40 C and range_margin_top at
0.56% at ss_125C_1v71 and 125 C.

## Cause

Two things compounded.

- The ring was not starved when hot. The switching devices (MN 12/0.3, MP 24/0.35, both lvt)
  lose drive with temperature while the starvers (MNS 43.2/0.3, MPS 86.4/0.35) do not limit
  much, so at 125 C a band ran at about 75% of what the ring could reach with unlimited
  current, and its frequency followed the current with a small exponent.
- The ring's current rose about 1.32 times from -40 to 125 C at tt_27C_1v80. IB_VCO rises
  1.37 times (10.7 to 14.7 uA) and the converter's current at VMID 1.21 times (5.4 to 6.5 uA).
  This rise was what held the VMID frequency of the unstarved ring. It also lowers the gain hot,
  because a volt of VCTRL moves a smaller share of a larger current.

Every change that starved the ring harder moved the frequency up hot, and every change to the
mix of fixed and controlled current alone left the ratio where it was. A fixed share at 6 times
IB_VCO with the converter at 1:24 gave 2.60 to 2.90, the same as the ring as built. Standard-Vt
PMOS switches at L 0.15 um gave 1.2 to 1.5 but ran the bands 49 to 61% faster at 125 C than at
-40 C, so no band chosen at one end could reach its target at the other. The ratio and the
drift are set together by how far the ring is starved and how much its current rises with
temperature.

## Fix

- MN1 to MN3 are at L 0.15 um (12 um, lvt). They have about twice the drive and half the gate
  load of L 0.3 um.
- MP1 to MP3 are 40/0.35 um lvt, with a standard-Vt PMOS MQ1 to MQ3 (12/0.15 um) in parallel.
  The standard-Vt device is weak when cold and gains drive with temperature (1.06 to 2.41 mA
  for 48/0.15 um at |Vgs| 1.25 V at ss_125C_1v71, against 2.19 to 2.22 mA for lvt 48/0.35 um),
  so the hot ring stays starved without a faster cold ring.
- Half of the fixed share moves from IB_VCO to RF, a res_high_po resistor of 8.4 kOhm from
  VREG into VBN. Its current rises only a few percent with temperature, because VBN falls as
  the resistor's value rises. MPF is 12 um (6 times IB_VCO).
- MND is 7 um (starvers 1:6.2), with MNM kept at 8 um so that the PMOS side carries the same
  current. This restores the top of the range at ss_125C_1v71.

The osc bench's figures (benches/dev/vco_temperature.py --full, without the chain-speed search)
are in doc/attempts.md under "gain_temperature". The worst gain ratio is 1.81 (ff_n40C_1v89,
run at 125 C), temperature_hold is at least 4.15% and the range's top holds 3.92% at
ss_125C_1v71 and 125 C.

## What it costs

RF ties the fixed share to VREG. At tt_27C_1v80 and 27 C the ring's relative sensitivity to VREG rose from 0.91
to 1.09 per volt (regulator_step's ring deck, band 17 and band 24 at VMID, VREG held at
1.283 V), so the regulator's terms of the jitter estimate and of supply_jitter will grow by about
a fifth. The ring and sq_ckbuf draw 1.10 mA from VREG there instead of 0.91 mA. The switching
NMOS at minimum length will add flicker noise to the ring's own term, which has not been rerun.
A band's VMID frequency now rises by 0 to 4.1% from -40 to 125 C, where it fell by up to 3.9%.

At 27 C the VMID gain of the bands in use rises by about a third (single-point runs of the
osc bench's deck at each corner's header with .temp 27, schematic):

| corner | bands | ring as built | this ring |
|---|---|---|---|
| tt_27C_1v80 | 10 to 26 as built, 14 to 30 now | 227 to 266 MHz/V | 302 to 337 MHz/V |
| ss_125C_1v71 | 0 to 5 as built, 0 to 7 now | 249 to 262 MHz/V | 301 to 317 MHz/V |
| ff_n40C_1v89 | 27 to 40 as built, 46 to 63 now | 221 to 247 MHz/V | 302 to 330 MHz/V |

The pump code per band, the loop model and the filter were sized for the old gains.
