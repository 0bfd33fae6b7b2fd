# osc bench takes 9 to 20 minutes against 6

The osc bench measures every band whose VMID frequency lies in 0.91 to 1.04 GHz, with one band
beyond each end, at five VCTRL levels, and the bands it keeps at both VCTRL ends at the other
temperature end. Each point solves an operating point and then about 20 ns of transient with
300 MOSFETs at 17 ps steps, about 10 s in all once the operating point converges by gmin
stepping. Where it fell back to ngspice's transient operating point a point took up to a
minute, and the first tt runs were stopped by signoff's 20 minutes.

| run | points | minutes |
|---|---|---|
| ss_125C_1v71 at -40 C | 46 | 9.3 |
| tt_27C_1v80 at -40 C | 72 | 15.2 |
| tt_27C_1v80 at 125 C | 86 | 18.9 |
| ff_n40C_1v89 at 125 C | 100 | 17.2 |

The count follows the band step, which is 1.2 to 2.4% at VMID, so 6 to 14 bands cover the
range.

Two changes would bring it nearer 6 minutes, and neither is made yet: one transient for each
VCTRL level that steps the band code through its kit buffers, so the operating point is solved
once a level, and fewer levels on the bands inside the range, where only the ends decide the
overlap. Larger band steps, which the span at ss allows, would also cut the number of bands.

At ss_125C_1v71 and 125 C the operating point of band 32, the third seed, failed gmin and source
stepping, and ngspice's transient operating point was still running after 12 minutes, so that
run was stopped and the ss corner has no figures at 125 C. A deck that holds the ring in a
state its operating point can reach at every corner is still to be found.
