# Timestep too small with dac_bridge outputs

The first co-simulation deck stopped with "Timestep too small" at the second falling edge of
FB, 20 ns into the run. The same happened with the MASH replaced by plain XSPICE inverters, and
it went away when the dac_bridge was removed, so the co-simulation was not the cause. The
failure needs dac_bridge outputs and no maximum step, and a dac_bridge rise time of 10, 50 or
100 ps fails in the same way. We did not trace it further inside ngspice.

Fix: every deck with dac_bridge outputs gives `tran` a maximum step of 20 ps
(`tran 10p 12u 0 20p` in the loop). With it the chain deck and the 12 us loop ran through.
