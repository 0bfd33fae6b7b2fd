# Loop settles 0.3 V above the oscillator's open-loop estimate

With band 16 at tt_27C_1v80 the oscillator reaches 0.937 GHz near VCTRL = 0.75 V when VCTRL is
held by a source in the loop deck (0.956 GHz at 0.85 V, 0.993 GHz at 1.04 V, PFD on or off). The
first locked run, with the kit-cell PFD, settled at 0.756 V, as expected. Since the PFD was
redrawn with its own transistors, the loop settles at 1.043 V in every run, from a preset of
0.75 V or 1.0 V, and the oscillator then runs at 0.937 GHz, so the ring is about 6% slower in the
closed loop than with VCTRL held at the same level.

We have not found the cause. The regulator, bias and oscillator netlists are the same in both
runs, VCTRL's ripple is under 13 mV, and VREG moves by less than 10 mV. The floating bottom plates
of the switched-off band capacitors swing to -0.43 V in both runs and are a suspect for a state
that depends on how the ring started.

Until it is understood the presets at ss and ff are moved by the same 0.3 V, and the band
capacitors' off state gets a pull-up or a clamp in the next revision of sq_vco.
