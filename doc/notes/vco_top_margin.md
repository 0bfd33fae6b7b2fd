# The range's top holds 0.4% at the slow corner, and lifting it breaks temperature_hold

## Symptom

In CI of 26282d8 osc_high was 1.0443 GHz at ss_125C_1v71 and 125 C, band 0 at VCTRL 1.25 V. A
target at 1.04 GHz locks at the top of the control range, where the ring's gain is least, and
any slowing of the ring (a drawn ring, more wire) would break the row. The plan asks for 2%.

## Cause

At ss and 125 C every band in use is at the bank's fast end (bands 0 to 5), so there is no
faster band to take. The ring's hot curve is flat at its top: band 0 runs 0.929 GHz at 0.45 V
and 1.055 GHz at 1.25 V, against 0.866 and 1.144 GHz at -40 C. Hot, the switching devices rather
than the starving current set much of the delay (R3-2 of the design review), so more current
lifts the hot top little and the cold end a lot.

## What was tried

- MND 6.8 um instead of 8 (18% more starving current on both sides). In CI of 85abffb on two
  cores the top held 3.5% (1.0767 GHz), but temperature_hold fell to -1.91% at ff_n40C_1v89 and
  -0.04% at tt_27C_1v80, both at -40 C. The bands the search keeps cold now need VCTRL above
  1.25 V hot: band 37 at ff reaches 1.0202 GHz at 125 C against its 1.0395 GHz at VMID cold.
  In the same run the osc bench at ff_n40C_1v89 and 125 C failed, because the operating point
  of its run at the other end (-40 C) did not converge.
- Single-point runs of band 0 at 1.25 V (ss, 125 C) and of band 37 (ff, its top at 125 C over
  its VMID frequency at -40 C), schematic with the new sq_ckbuf:

| ring | band 0 top, ss 125 C | band 37 hot top over cold VMID, ff |
|---|---|---|
| as built (MND 8, switches 24 and 12 um) | 1.0548 GHz | +1.2% |
| MND 6.8 | 1.0855 GHz | -2.8% |
| MND 8, fixed share 1.25 times (MPF 30) | | -2.3% |
| MND 6.8, switches 32 and 16 um | 1.0323 GHz | +1.9% |
| MND 6.8, switches 28 and 14 um | 1.0591 GHz | -0.5% |
| MND 6.0, switches 32 and 16 um | 1.0595 GHz | -1.8% |
| MND 6.8, NMOS switches 16 um | 1.0675 GHz | +0.7% |
| MND 6.8 or 6.2, NMOS switches 20 um | 1.0383 or 1.0580 GHz | (ff -40 C did not converge) |

The osc bench's top sits about 1% below the single-point figure, so about 1.072 GHz is needed
here for 2%. No ring on this list gives that with the hot-over-cold figure above the present
+1.2%, which keeps temperature_hold at 0.84% at ff.

## Where it stands

The ring is left as built. range_margin_top is in `signoff/pending` with these attempts. The
ring's hot gain is the subject of R3-2 (each band's gain at -40 C at most 1.9 times its gain at
125 C), and a ring whose starving current still sets its delay hot lifts the hot top and the
hold together, so the top margin is taken up again with that change.
