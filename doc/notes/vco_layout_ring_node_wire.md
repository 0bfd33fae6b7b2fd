# Unequal wire on the three ring nodes

The ring nodes of sq_vco are drawn alike in each stage column, and each node runs down a
metal4 spine over the top plates of its band MIMs. OSC also returns from the third column to
the first. In the first drawing that return ran on metal3 over the starvers, and each spine
ended at its own node's last MIM, so NB, which has no MIM in the last bank row, had the
shortest spine. The extraction gave 37.78 fF on NA, 36.02 fF on NB and 44.60 fF on OSC.

We moved the return to metal4, 0.4 um wide over the VBP band, which is held by CDP and has
nothing above it, and ran all three spines to the last bank row. The drawing as it stands
extracts 38.13 fF on NA, 37.04 fF on NB and 42.22 fF on OSC. The rest of OSC's excess is the
return itself.

The matched spines were later dropped. A ring's period is the sum of its stage delays, so
matched node loads buy nothing, and each spine now ends on its own node's last MIM at 0.4 um.
With the spare room gone and the switching devices' metal1 kept to the ends of their columns
that the straps reach, the drawing extracts 32.82 fF on NA, 31.09 fF on NB and 36.85 fF on OSC
(doc/attempts.md, attempt 4).
