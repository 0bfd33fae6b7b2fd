# Cold start of sq_core

`make -j6 startup` starts sq_core on transistors from nothing at the three locked corners, in
bands 0 and 63 (benches/startup.py). Every analog block is the schematic with its wire-load
estimates except sq_qdiv, which is extracted. sq_fbdiv divides by 15 with P tied high as in the
search, and each phase carries the serializer load of the quad bench. No node is preset: no .ic,
no .nodeset, no preset source.

The run is 12 us long:

| time | event |
|---|---|
| 0 to 1 us | VDD ramps from 0 V, REF runs from the start through its pad receiver |
| 1 us | the logic's reset is released and the sequence starts, ENABLE taken as written |
| 1.03 us | EN_BIAS, three REF cycles later (two of synchroniser, one of state) |
| 2.03 us | EN_LDO, after BIAS, 100 REF cycles |
| 4.03 us | one 20 fC kick on the ring's first node, in place of device noise |
| 8.15 us | QDIV_RSTB, after REGULATOR (512) and OSCILLATOR (100 REF cycles) |
| 11.5 to 12 us | VREG and VREF averaged |

HOLD stays high and PFD_EN low, as through the band search. en_vco drives no analog pin. The ring
runs once VREG is up, so EN_LDO is the last enable that the analog blocks see. The run uses
reltol 3e-3 and steps of at most 200 ps. At tt_27C_1v80 that moved VREG's final value by under
0.1 mV against the default tolerance and 25 ps steps, in both bands, and ran the ring about 2%
slow, which this bench does not judge. That comparison used a development deck of the same
blocks with 90 fF loads on the phases, which was not kept.

## Results

Schematic with the extracted sq_qdiv, `make -j4 startup` on e0285ee. The tt and ss runs ran
beside CI of 4d71b79, and the two ff runs on two cores of their own beside CI of 4d47b51. The
error is VREG less VREF, since sq_ldo's input pair takes VREG itself and regulates it to VREF.
Start is the time from EN_LDO to the ring's first swing from below 20% to above 80% of VREG.

| corner | band | VREG - VREF | VREG | drift over the last 2 us | VREG peak | start | ring at 12 us | run |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0 | -1.24 mV | 1.2742 V | 0.13 mV/us | 1.431 V | 1.095 us | 1.215 GHz | 27.0 min |
| tt_27C_1v80 | 63 | -1.30 mV | 1.2741 V | 0.07 mV/us | 1.430 V | 1.111 us | 0.666 GHz | 19.9 min |
| ss_125C_1v71 | 0 | -0.47 mV | 1.2413 V | 0.17 mV/us | 1.364 V | 1.180 us | 0.958 GHz | 19.9 min |
| ss_125C_1v71 | 63 | -0.61 mV | 1.2412 V | 0.13 mV/us | 1.363 V | 1.194 us | 0.516 GHz | 13.2 min |
| ff_n40C_1v89 | 0 | -1.81 mV | 1.3015 V | 0.02 mV/us | 1.465 V | 0.961 us | 1.575 GHz | 87.0 min |
| ff_n40C_1v89 | 63 | -1.83 mV | 1.3015 V | 0.03 mV/us | 1.465 V | 0.972 us | 0.908 GHz | 75.7 min |

VREG reaches its regulating state at every corner in both bands, within 2 mV of VREF against
the own row's 20 mV, and the ring runs. The drift that is left is under 0.2 mV/us. The
regulator overshoots on the way up, to 1.36 V at ss, 1.43 V at tt and 1.47 V at ff, in a
transient of about 1 us that the sequencer's REGULATOR wait of 5.12 us covers. The runs at
ff_n40C_1v89 took 76 and 87 minutes, five times those at ss, for reasons not looked into.

The second state that the supply bench once showed (VREG at 0.95 V and falling from its default
operating point) does not occur from a real ramp. It came from the operating point with two ring
nodes held apart, which draws current the running ring never does. MN2's sink pulls the pass
device's gate down whenever the error amplifier lets go, so VREG below VREF always turns the
pass device on.

## Not in CI

The row startup_vreg is written in signoff/sinquad.toml, but its bench is not, because the six
runs take 13 to 87 minutes each and would add well over 100 printed minutes to CI. It stands in
signoff/pending with the start-up fault it would carry. The model's lock time still starts the
ring at EN_LDO plus the start-up of sq_bias and sq_ldo into a 1.7 kOhm stand-in, 3.9 to 5.3 us,
which is longer than the 1.0 to 1.2 us the ring takes here.

The enables of these runs are those of the committed bench, with EN_LDO 100 and QDIV_RSTB 612
REF cycles after the previous enable. A first set of runs took each wait as one cycle shorter,
which the bench's tests against sq_seq in Icarus found. In the two runs compared (band 63 at
ss_125C_1v71 and at tt_27C_1v80), the change moved VREG's error by 0.002 and 0.011 mV and the
start by under 1 ns.
