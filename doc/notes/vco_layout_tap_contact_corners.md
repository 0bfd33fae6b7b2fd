# Tap contacts crowded where two strips meet

Each stage column of sq_vco has tap strips down both sides that join the VREG and VSS rails.
In the first drawing the contact row of a side strip ran into the contact row of the rail it
joins, and where the two overlapped the contacts that Magic cuts from them came closer than
0.17 um (licon.2, 30 places in the kit's deck).

The contact row of a side strip now stops 0.45 um short of each end, and the strips still
join the rails through their local interconnect.
