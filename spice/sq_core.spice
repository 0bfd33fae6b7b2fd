* sq_core: every analog block of sinquad, wired as in the block diagram

.subckt sq_core VDD VSS REF EN_BIAS EN_LDO PFD_EN HOLD QDIV_RSTB B5 B4 B3 B2 B1 B0 P2 P1 P0
+ FB I Q IB QB VCTRL VREG PC1 PC0

* BIAS AND SUPPLY
xbias VDD VSS EN_BIAS ib_cp ib_ldo ib_vco vref vmid sq_bias
xldo VDD VSS EN_LDO vref ib_ldo VREG sq_ldo

* OSCILLATOR AND CLOCK BUFFERS
xvco VREG VSS VCTRL ib_vco B5 B4 B3 B2 B1 B0 osc sq_vco
xckbuf VDD VREG VSS osc ck ckb ckfb sq_ckbuf

* QUADRATURE PHASES
xqdiv VDD VSS ck ckb QDIV_RSTB I Q IB QB sq_qdiv

* FEEDBACK DIVIDER
xfbdiv VDD VSS ckfb P2 P1 P0 FB sq_fbdiv

* DETECTOR, PUMP AND FILTER
xpfd VDD VSS REF FB PFD_EN up upb dn dnb sq_pfd
xcp VDD VSS up upb dn dnb ib_cp HOLD vmid VCTRL PC1 PC0 sq_cp
xlf VCTRL VSS sq_lf

* WIRES BETWEEN BLOCKS
* Estimated at 0.1 fF/um for routing between neighbouring blocks.
cw_ref_150um REF VSS 15f
cw_fb_200um FB VSS 20f
cw_vctrl_100um VCTRL VSS 10f
cw_vreg_200um VREG VSS 20f
cw_vmid_150um vmid VSS 15f
cw_vref_100um vref VSS 10f
cw_ib_cp_150um ib_cp VSS 15f
cw_ib_ldo_50um ib_ldo VSS 5f
cw_ib_vco_100um ib_vco VSS 10f
cw_ck_60um ck VSS 6f
cw_ckb_60um ckb VSS 6f
cw_ckfb_80um ckfb VSS 8f
cw_up_30um up VSS 3f
cw_upb_30um upb VSS 3f
cw_dn_30um dn VSS 3f
cw_dnb_30um dnb VSS 3f
cw_pc1_100um PC1 VSS 10f
cw_pc0_100um PC0 VSS 10f
.ends
