# Unequal wire on the four phases in the first sq_qdiv drawing

Every output of sq_qdiv runs on its own metal1 track across the full width of the block,
between the two dummy inputs, so that each phase carries the same length of wire whichever
input it drives. In the first drawing the four output tracks were the top four of the
channel. QB, on the topmost track, had a neighbouring track on one side only, and the
extraction gave it 10.5 fF of wiring against 11.6 to 11.9 fF on I, Q and IB.

We moved RSTB to the top track and the outputs one track down, so every output track lies
between two others. The extraction then gives 11.84 fF (I), 11.84 fF (Q), 11.91 fF (IB) and
11.58 fF (QB), a spread of 0.33 fF instead of 1.4 fF.
