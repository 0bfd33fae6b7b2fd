# Metal3 of the via stacks below its minimum area

Each ring node goes from metal2 to its metal4 spine through a via2 and a via3 on a metal3
landing of its own, and the two 20 um MIMs reach their trunks through the same kind of stack.
The first sq_vco drawing gave those landings 0.4 um squares, 0.16 um2 against the metal3
minimum area of 0.24 um2 (m3.6 in both decks).

The landings are now 0.5 um squares.
