# The extracted ring doubled the benches' time

## Symptom

With sq_vco's extraction in place of its schematic, the osc bench at ff_n40C_1v89 took 15.3 and
10.5 minutes for its two temperature ends (`signoff sim signoff/sinquad.toml osc` on 8e9efc0),
against 8.8 and 7.3 in CI of dd29791 for the schematic, with about as many points (137 and 80).
The ring-alone bench took 0.64 minutes a run on the extraction and 0.29 on the schematic. At
that rate the benches that hold the ring would have taken CI's printed minutes well past 180.

## Cause

Magic writes every finger as its own device. The ring's starvers, switches and bank switches
came out as 273 BSIM4 instances, where the schematic has 25, and ngspice evaluates each one at
every time step.

## Fix

layout/merge_fingers.py writes each group of fingers that share gate, body, model, W, L and
both channel nets (either way round) as one device with m fingers and the group's mean
junction area and perimeter. make builds build/merged/sq_vco.spice from Magic's extraction, and
both configurations hand it to signoff as the project's own extraction (`extracted`), which
signoff matches against the schematic (59 devices) and whose capacitance it checks. The
ring-alone bench gives the same band 0 and band 63 frequencies to 1 ppm at tt_27C_1v80 and
-40 C, in 0.29 minutes.
