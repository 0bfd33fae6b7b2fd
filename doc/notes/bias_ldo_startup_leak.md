# sq_bias start-up left on

In the first cut the start-up node was pulled up by a W/L = 0.42/8 PMOS and pulled down by a
2/1 NMOS on the bias gate. At 0.63 V of gate the NMOS could not win, the node rested at 1.17 V,
and the kick device kept feeding current into the bias gate, so the reference settled at 4 uA.

We weakened the pull-up to 0.42/16 (0.7 uA) and strengthened the pull-down to 4/0.5. The node
now rests at 5 mV and the kick device is off in the working state.
