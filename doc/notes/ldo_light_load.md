# sq_ldo could not regulate the real ring

The first regulator mirrors its gate diode 1:60 into the pass device, and a fixed 20 uA into
that diode set a floor of 1.2 mA on the pass current. It was designed against a 650 Ohm stand-in
for the ring (2 mA at 1.3 V). The first-cut ring draws about 0.8 mA, so in the closed loop the
pass device stayed at its floor and VREG rose to 1.59 to 1.65 V, where the ring drew the whole
1.2 mA. With its current fixed by the pass device, the ring ran at about 0.96 GHz whatever
VCTRL did, and the loop drove VCTRL to 0.1 V and stayed unlocked (schematic, tt_27C_1v80,
first 3.2 us loop run).

The fixed share into the gate diode is now 2.5 uA and the error pair's tail 40 uA, so the
pass current can fall to about 0.15 mA. With a 0.8 mA load VREG sits at 1.38 V at tt, and the
rejection at 10 MHz is 41.6 dB at tt and 30.4 dB at ss_125C_1v71
(benches/dev/bias_ldo.spice and bias_ldo_ss.spice, 1.7 kOhm ring stand-in).

The regulator still has a loop gain of only a few. Its output resistance is about 190 Ohm, so
VREG moves with the ring's current and with VREF, and it sits 100 mV above VREF at tt. At
ss_125C_1v71 VREG is 1.49 V, which leaves 0.22 V of headroom at 1.71 V against the plan's 0.3 V.
