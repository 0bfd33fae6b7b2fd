# sq_ldo redrawn as a two-stage regulator

## Design

VREG follows VREF with unity gain. An NMOS pair (MN4 on VREF, MN5 on VREG, lvt, 32/2 um) with
10.9 kOhm in each source and a 20 uA tail drives a PMOS mirror (MP6, MP7, 32/4 um). Its output
node ea drives MP8, which takes part of the 45 uA that MN2 sinks from the gate diode MP3. The
diode carries the rest and sets the gate of the pass (MP4a and MP4b, 1600 um at L = 1 um) at
a ratio of 1:50. The gate drive is a diode to VDD, so the gate follows VDD at high frequency.
MN2 limits the pass current to about 2.2 mA.

The loop is compensated by 43.6 kOhm (RZ) and 6.9 pF (CZ1 to CZ4, MIM) from ea to the gate.
The capacitor makes an integrator of the first stage, and the resistor gives the zero that
keeps the phase margin near 55 degrees or better with 430 pF of MOS capacitance on VREG. MN2's
gate is fed through 218 kOhm and 1.9 pF (RF, CF), and the tail is not. The cell has 21 MOSFETs,
5 resistors and 5 MIM capacitors besides its 6 wire loads.

## Failure

The first sq_ldo had a loop gain of a few (190 Ohm out). VREG sat 100 mV above VREF at tt and
reached 1.49 V at ss_125C_1v71, which left 0.22 V of headroom at 1.71 V, and it followed the
ring's current.

## Cause

The pair steered its current straight into the gate diode. The diode current also sets the
pass current, so a change of load unbalanced the pair, and the loop gain was the pair's gm
times the mirror ratio times the load resistance, a few with the real ring.

## Fix

A voltage gain stage now sits ahead of the diode, and the loop gain is 47 to 59 dB at tt over
the ring's range of current. The intermediate cuts failed on their own figures, which are kept
in the notes "sq_ldo gate sink carried the supply ripple", "sq_ldo mirror diode starved the
input pair", "sq_ldo pass at L = 0.5 um", "sq_ldo compensation into the mirror diode" and
"sq_ldo start-up overshoot".

## Results

These figures were taken before sq_ldo filtered VREF at its input and before sq_bias took its
PNP reference. The current ones are in "sq_ldo VREF filter".

Schematic with junction areas and cw_* wire loads, sq_bias as it stands, from the decks under
benches/dev (tt deck without suffix, then _ss and _ff). The ring stands in as a resistor sized
from its current at 1.3 V (2.6 kOhm, 1.6 kOhm and 870 Ohm for 0.5, 0.8 and 1.5 mA), except in
ldo_ring.spice and its copies. There the real sq_vco and sq_ckbuf run at a band near 0.94 GHz
with VCTRL held at 0.85 V through 10 kOhm, and the clock outputs carry 10 fF each in place of
the divider. VDD carries 20 mV peak to peak at 10 MHz, and the ripple on VREG is taken over two
whole periods after 1 us.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | deck |
|---|---|---|---|---|
| VREF from sq_bias | 1.286 V | 1.376 V | 1.218 V | ldo_dc |
| VREG, 1.6 kOhm | 1.285 V | 1.375 V | 1.218 V | ldo_dc |
| VDD - VREG at 1.71 V | 0.438 V | 0.335 V | 0.513 V | ldo_dc |
| DC loop gain at 0.5, 0.8, 1.5 mA | 59.2, 54.8, 47.0 dB | 52.7, 49.8, 39.9 dB | 61.2, 56.9, 50.0 dB | ldo_dc |
| VREG over -40 to 125 C | 225 mV | 202 mV | 250 mV | ldo_dc |
| VREG - VREF over -40 to 125 C | 0.76 mV | 0.56 mV | 1.64 mV | ldo_dc |
| VREG - VREF over VDD 1.71 to 1.89 V | 0.21 mV | 0.20 mV | 0.20 mV | ldo_dc |
| rejection at 10 MHz, 0.5, 0.8, 1.5 mA | 37.5, 36.8, 40.1 dB | 38.2, 41.1, 35.8 dB | 35.8, 34.6, 36.0 dB | ldo_ac |
| rejection at 10 MHz with sq_vco and sq_ckbuf | 33.8 dB | 37.1 dB | 32.0 dB | ldo_ring |
| band and frequency in that run | 14, 0.932 GHz | 10, 0.926 GHz | 20, 0.946 GHz | ldo_ring |
| unity gain, 0.5, 0.8, 1.5 mA | 2.4, 2.7, 2.4 MHz | 2.1, 2.3, 1.9 MHz | 2.8, 3.2, 3.1 MHz | ldo_ac |
| phase margin, 0.5, 0.8, 1.5 mA | 57, 58, 64 deg | 59, 62, 75 deg | 54, 55, 59 deg | ldo_ac |
| step 0.5 to 1.5 mA, dip and settling to 2 mV | 118 mV, 0.81 us | 143 mV, 1.26 us | 97 mV, 0.56 us | ldo_step |
| step 1.5 to 0.5 mA, peak and settling to 2 mV | 119 mV, 0.78 us | 148 mV, 1.15 us | 97 mV, 0.52 us | ldo_step |
| power of sq_ldo, IB included | 0.158 mW | 0.159 mW | 0.168 mW | ldo_dc |
| VREG within 1% after the supply ramp | 2.75 us | 3.23 us | 2.35 us | bias_ldo_start |
| VREG peak during start-up | 1.46 V | 1.51 V | 1.42 V | bias_ldo_start |

The loop gain is measured as the open-loop output resistance (the pass's output conductance
from the operating point, in parallel with the stand-in) over the closed-loop output resistance
at 10 Hz, less one. The phase margin comes from the follower's closed-loop gain H from an AC
source in series with VREF, as H / (1 - H). That form reads low at DC, where the pair's finite
common-mode rejection matters, so the DC figure comes from the output resistance only.

The ring's current grows faster than VREG, because its frequency rises with VREG, so its
incremental resistance is below its V/I. The 870 Ohm column bounds the loop gain with the ring. In the load step
the recovery has no ringing (at most 0.05 mV past the final value).

## Open points

- VREG follows VREF, so its level and its drift are those of VREF as sq_bias makes it today
  (1.218 to 1.376 V over the corners and 200 to 250 mV over temperature at each). The regulator
  itself adds at most 1.6 mV over temperature, against the 4 mV that the ring allows.
- The rejection at 1 kHz is only 17 dB at tt and 8 dB at ss_125C_1v71 (ldo_ac), again because
  VREF moves with VDD (25 mV over 1.71 to 1.89 V at tt).
- VREG is 0.1 V lower at tt than with the first sq_ldo, so the ring runs slower in every band.
- The noise of VREG is not printed by these decks. It belongs to the phase noise by source,
  where VREF's own noise from sq_bias should be compared with the regulator's.

Wall-clock minutes, one ngspice process: ldo_dc 0.03 to 0.07, ldo_ac 0.03, ldo_step 0.1 and
bias_ldo_start 0.07 at each corner, ldo_ring 2.2 at tt, 2.1 at ss_125C_1v71 and 2.5 at
ff_n40C_1v89.
