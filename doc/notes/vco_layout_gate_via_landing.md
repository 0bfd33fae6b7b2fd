# Switch gate vias too close to their own drain

The bank switches take their bit line through a via on the lower gate contact. In the first
sq_vco drawing that via had its metal1 landing stretched across the bar, 0.32 um tall, like
every other via1. An NMOS gate contact is only 0.275 um beyond the diffusion, so the landing
came within 0.115 um of the metal1 of the source and drain columns (m1.2 in both decks).

A via on a gate bar now has its landing stretched along the bar, which leaves 0.145 um to the
columns.
