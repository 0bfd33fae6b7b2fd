# Gate contacts below the metal1 minimum area

Every finger that Magic's generator draws has a gate contact at each end, with a metal1 pad
of 0.29 to 0.31 um by 0.23 um for the short lengths of the ring. The first sq_vco drawing
barred only the contact rows it used, and every lone pad on the other side was under the
metal1 minimum area of 0.083 um2 (m1.6, 122 places in the kit's deck, 366 in Magic's rules).

Every gate row now gets a metal1 bar, and a bar over a single finger is drawn at least
0.43 um long.
