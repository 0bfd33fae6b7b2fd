# Well tap too close to the end of the N-well

The first sq_qdiv drawing stopped the well tap strip under the VDD rail 0.1 um short of each
end of the N-well. Magic's full rules flagged the nwell overlap of the N-tap as under 0.18 um
(diff/tap.10) at both ends, 16 errors in all. Both tap strips now stop 0.2 um inside the cell
edge, and the drawing is clean in Magic's full rules and in the kit's KLayout deck.
