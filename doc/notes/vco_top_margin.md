# The range's top held by 0.4% at the slow corner

## Symptom

In CI of 26282d8 osc_high was 1.0443 GHz at ss_125C_1v71 and 125 C, band 0 at VCTRL 1.25 V. A
target at 1.04 GHz locked at the top of the control range, where the ring's gain is least, and
any slowing of the ring (a drawn ring, more wire) would have broken the row.

## Cause

At ss and 125 C every band in use is at the bank's fast end (bands 0 to 5), so there is no
faster band to take. The ring's hot curve is flat at its top: band 0 runs 0.929 GHz at 0.45 V
and 1.055 GHz at 1.25 V, against 0.866 and 1.144 GHz at -40 C. The ring could not simply be
made faster, because sq_ckbuf lost edges above about 1.16 GHz at ss and -40 C (note "sq_ckbuf's
crossing latch drops clock edges at the slow corner").

## Fix

With the buffer's latch removed, MND in sq_vco went from 8 to 6.8 um, which raises the starving
current by 18% at both the NMOS and the PMOS side (MNM still 8). Hot, the switching devices
rather than the bias current set much of the delay, so band 0's top at ss and 125 C rose only
2.9%, from 1.055 to 1.086 GHz in a single-point run with the old buffer, and the osc bench then
gave 1.0767 GHz with the new one (3.5% above 1.04 GHz). MND at 7.6 and 7.2 um gave 0.9 and 1.9%,
too little once the bench's figure sits about 1% below the single-point run. The oscillator
chain draws about 3% more from VDD. The VMID gain rises with the current, while the pump and
filter are still those sized for the earlier ring (vco_gain_window in `signoff/pending`).
