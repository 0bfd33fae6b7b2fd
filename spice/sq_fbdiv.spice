* sq_fbdiv, feedback divider by N = 8 + 4 P2 + 2 P1 + P0

* The cells read P only around FB edges. The P latches are transparent while
* ck3 is high, which starts after every cell has read P for the current cycle
* and ends a fixed number of CK periods after the FB edge, fewest in a
* divide-by-8 cycle, not a fixed time before the next one. A word that reaches
* P after FB edge j and before that end is used by the cycle that starts at
* FB edge j+1.
.subckt sq_fbdiv VDD VSS CK P2 P1 P0 FB

* 2/3 CHAIN, FASTEST CELL FIRST
* FB is the first cell's MODOUT with no buffer. Nothing else loads it, and its
* inverter gives a full-swing edge into the PFD and the logic's clock.
X1 VDD VSS CK mod1 p0r ck1 FB sq_div23
X2 VDD VSS ck1 mod2 p1r ck2 mod1 sq_div23
X3 VDD VSS ck2 VDD p2r ck3 mod2 sq_div23

* P RETIMING
* Dynamic latches, safe because ck3 never stops while the loop runs.
XR VDD VSS ck3 P2 P1 P0 p2r p1r p0r sq_pret

* WIRE LOADS
cw_ck1_20um ck1 VSS 2f
cw_ck2_20um ck2 VSS 2f
cw_ck3_30um ck3 VSS 3f
cw_mod1_20um mod1 VSS 2f
cw_mod2_20um mod2 VSS 2f
cw_p0r_30um p0r VSS 3f
cw_p1r_30um p1r VSS 3f
cw_p2r_30um p2r VSS 3f
cw_fb_10um FB VSS 1f
.ends
