# Ring frequency followed the PTAT reference over temperature

IB_VCO was a plain copy of the reference core, which rises 45% from -40 to 125 C (9.2 to
13.3 uA at tt). Once VREF was made flat, that current set the ring's temperature behaviour: a
current-starved ring runs at roughly its current over its load, so band 16 at VMID ran
6.5% slower at -40 C than at 27 C (0.868 against 0.928 GHz, tt, schematic).

With IB_VCO made of a CTAT current alone the ring went the other way. A Vgs/R loop (MN30 in
weak inversion, 40/1 um, over 89 kOhm of res_xhigh_po, whose resistance is flat with
temperature) gives a current that falls with temperature, and with IB_VCO at 46% PTAT and 54%
of this current band 16 fell from 0.969 GHz at -40 C to 0.906 GHz at 125 C (-6.5%).

IB_VCO is now 5.9/8 of the PTAT sink (MN5) plus 4.9/8 of the CTAT sink (MN33), 11.8 uA at tt
and 27 C, rising 21% over temperature. Band 16 at VMID then runs at 0.935 GHz at -40 C and
0.922 GHz at 125 C (tt, schematic, oscillator.measure with the real sq_bias and sq_ldo), a
1.4% change against the 2% allowed. The current rises to make up for what the controlled share
and the ring itself lose when hot. The CTAT loop starts from a weak PMOS (MP33, 0.42/16 um on
enb) and is held off with the rest of the bias while EN is low. It adds ten devices to sq_bias.

The balance holds only for the middle of the lower half. The faster bands are partly limited
by their inverters and slow down when hot, the slower ones follow IB_VCO and speed up:

| band at VMID, tt_27C_1v80 | -40 C | 125 C | change |
|---|---|---|---|
| 0 | 1.146 GHz | 1.066 GHz | -6.9% |
| 6 | 1.031 GHz | 0.983 GHz | -4.7% |
| 16 | 0.935 GHz | 0.922 GHz | -1.4% |
| 31 | 0.718 GHz | 0.730 GHz | +1.7% |

Bands 0 and 31 are seed points of the osc bench and band 6 is from its curves (schematic). The
bands the search uses at tt lie between 1 and 14, so the 2% is not met across the range, and
the hot loss of tuning in the note "sq_vco lower half barely tunes when hot" adds to it.
