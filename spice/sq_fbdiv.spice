* sq_fbdiv, feedback divider by N = 8 + 4 P2 + 2 P1 + P0

* P is taken on the falling edge of ck3, which comes three CK periods before
* the FB edge that ends the current cycle. A word loaded after FB edge j is
* therefore used by the cycle that starts at FB edge j+1.
.subckt sq_fbdiv VDD VSS CK P2 P1 P0 FB

* 2/3 CHAIN, FASTEST CELL FIRST
X1 VDD VSS CK mod1 p0r ck1 fbi sq_div23
X2 VDD VSS ck1 mod2 p1r ck2 mod1 sq_div23
X3 VDD VSS ck2 VDD p2r ck3 mod2 sq_div23

* P RETIMING
XR0 ck3 P0 VDD VSS VSS VDD VDD p0r sky130_fd_sc_hd__dfrtn_1
XR1 ck3 P1 VDD VSS VSS VDD VDD p1r sky130_fd_sc_hd__dfrtn_1
XR2 ck3 P2 VDD VSS VSS VDD VDD p2r sky130_fd_sc_hd__dfrtn_1

* OUTPUT, CELL 1 MODOUT IS HIGH FOR ONE CK PERIOD
XB fbi VSS VSS VDD VDD FB sky130_fd_sc_hd__clkbuf_4

* WIRE LOADS
cw_ck1_20um ck1 VSS 2f
cw_ck2_20um ck2 VSS 2f
cw_ck3_30um ck3 VSS 3f
cw_mod1_20um mod1 VSS 2f
cw_mod2_20um mod2 VSS 2f
cw_p0r_30um p0r VSS 3f
cw_p1r_30um p1r VSS 3f
cw_p2r_30um p2r VSS 3f
cw_fbi_10um fbi VSS 1f
.ends
