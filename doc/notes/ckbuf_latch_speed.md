# sq_ckbuf's crossing latch drops clock edges at the slow corner

## Symptom

With OSC driven by a sine from 0 to VREG (1.24 V) and sq_qdiv, sq_fbdiv and their wire loads
behind it, sq_ckbuf gave CK periods of 3 and 5 input periods at ss_125C_1v71 and -40 C from
1.0 GHz up, at 125 C from 1.5 GHz and at tt_27C_1v80 and -40 C from 1.5 GHz. In the osc bench
the ring's own sharper edges carried it to about 1.16 GHz at ss and -40 C. Band 0 reaches
1.14 GHz there at VCTRL 1.25 V, so a loop that ran the ring to the top of its control range
could lose edges in CK and CKFB.

## Cause

The complement split drives P1 from an inverter (MP1 8, MN1 1.75) and N1 through an always-on
gate, and a cross-coupled pair (MPX 1.8, MNX 0.6) pulled the two crossings together. At the
slow corner MN1 is barely stronger than the latch's PMOS, so P1 falls late, the pair holds its
old state for part of a cycle, and whole cycles are lost. Halving the pair (0.9 and 0.42) only
moved the failure to 1.5 GHz at ss and -40 C.

## Fix

The pair is removed, and the inverter is resized (MP1 10, MN1 2.6) so that its edges meet the
gate path's. At 1 GHz the crossing of CK rising and CKB falling is then within 3.4 ps at
tt_27C_1v80, at both temperature ends of ss_125C_1v71 and at -40 C of ff_n40C_1v89, and 9.0 ps
at ff_n40C_1v89 and 125 C. The other crossing (CK falling, which opens the masters of sq_qdiv)
is within 8 ps except at ss and -40 C, where it is 21.9 ps against 14.1 ps with the latch.
With a sine input the chain counts right up to at least 1.8 GHz at ss_125C_1v71 and -40 C,
1.7 GHz at 125 C, 2.2 GHz at tt_27C_1v80 and -40 C, 1.9 GHz at 125 C, 2.5 GHz at ff_n40C_1v89
and -40 C and 2.1 GHz at 125 C, with sq_fbdiv held at /8 and /15. These are schematic runs with
the schematic sq_qdiv, made while sizing. The chain-speed run of the osc bench gives the figures
that stand, with the extracted sq_qdiv.
