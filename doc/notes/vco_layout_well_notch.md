# N-well notch between MP and MQ

The first sq_vco drawing ended the N-well of the ring's PMOS band 0.45 um below the MP and
MQ diffusion. Magic's generator draws a well of its own around each PMOS, and it reaches
0.18 um beyond the centres of the gate contacts, which sit 0.32 um below the diffusion. Both
generated wells therefore came out 0.05 um below our edge, and the gap between them left a
notch narrower than the well spacing. Both decks flagged it in each stage (nwell.2a, and
hvi.5 in Magic's rules).

The band's well now ends 0.45 um below the centres of the gate contacts, so it covers the
generated wells, and it still clears the MN diffusion by more than 0.34 um.
