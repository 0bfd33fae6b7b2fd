# Other temperature end read fast at the top of the control range

The osc bench measures the kept bands at the other temperature end at VCTRL 0.45 and 1.25 V in
one run of two levels. The 1.25 V level is preset from the ring's running current at 0.45 V
(0.649 mA at tt_27C_1v80 and 125 C), while the ring draws about 0.78 to 0.80 mA at 1.25 V. The
regulator then starts below its running load and VREG climbs to 1.290 to 1.292 V between 60
and 100 ns, against 1.278 V in the curves run, where the 1.25 V level follows the 1.05 V one.

We compared the same band, temperature and VCTRL in the two runs of one signoff sim at
tt_27C_1v80 (`signoff sim signoff/sinquad.toml osc --corner tt_27C_1v80`, schematic):

| band, temperature | VCTRL | other-end run | own curves | difference |
|---|---|---|---|---|
| 20, 125 C | 1.25 V | 0.9615 GHz | 0.9491 GHz | +1.3% |
| 15, 125 C | 1.25 V | 1.0204 GHz | 1.0062 GHz | +1.4% |
| 14, -40 C | 1.25 V | 1.1411 GHz | 1.1152 GHz | +2.3% |
| 20, 125 C | 0.45 V | 0.8392 GHz | 0.8391 GHz | +0.02% |

The 0.45 V level starts from its own pre-run and agrees. The top of every kept band at the
other end is read 1.3 to 2.3% fast, so temp_hold_margin_pct is optimistic wherever the upper
end limits it. At tt and -40 C the bench gave 2.56% for band 11 at 1.04 GHz, and band 11's own
curve at 125 C reaches 1.0574 GHz at 1.25 V, which leaves 1.68%.

## Fix

The other end's run now takes each kept band at 0.45, 1.05 and 1.25 V, so that the top level
is preset from its neighbour as in the curves run, and temp_hold_margin_pct reads only the two
ends. At ff_n40C_1v89 (`signoff sim signoff/sinquad.toml osc --corner ff_n40C_1v89`,
schematic) the row then gave -0.31% at -40 C (band 32 at 1.025 GHz) and 13.4% at 125 C,
against 0.82% and 14.5% in CI of 2cc5c6d. temperature_hold is missed there and stands in
signoff/pending. tt_27C_1v80 and ss_125C_1v71 were not run again with the change.

## Gain at VMID and the level before it

The same preset error reaches the VMID gain, which at 125 C rests on about 2.8% of frequency
between 0.65 and 1.05 V, so a 0.07% error in one reading moves it by 2.5%. Band 20's gain at
VMID at tt_27C_1v80, read in three runs:

| run | levels | 125 C | -40 C |
|---|---|---|---|
| own curves | 0.45 V first, many bands | 137.0 MHz/V | 371.8 MHz/V |
| other end, first version | 0.45 V first, 0.65 V preset from it | 134.7 MHz/V | 368.7 MHz/V |
| other end, as kept | 0.65 V first, from its own pre-run | 138.0 MHz/V | 369.8 MHz/V |

The other end's gain is now run at 0.65 V, VMID and 1.05 V alone, and band 20's cold to hot
ratio came out 2.694 from the run at -40 C and 2.699 from the run at 125 C. A ratio close to
its limit must be read with about 2% of spread.
