* sq_vco and sq_ckbuf, band 13, VCTRL 0.85 V, tt_27C_1v80
.include ../../build/corner/tt_27C_1v80.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_vco.spice
.include ../../build/sq_ckbuf.spice
.include ../../build/sq_qdiv.spice
.option method=trap

* SUPPLIES
* VREG stands in for sq_ldo, IB for the 10 uA sink of sq_bias
VREG vreg 0 1.3
VDDC vddc 0 {vdd}
VDDQ vddq 0 {vdd}
IIB ib 0 10u
VCTRL vctrl 0 0.85

* BAND CODE FROM KIT BUFFERS
VB5 bin5 0 {0}
XB5 bin5 0 0 vddq vddq b5 sky130_fd_sc_hd__buf_1
VB4 bin4 0 {0}
XB4 bin4 0 0 vddq vddq b4 sky130_fd_sc_hd__buf_1
VB3 bin3 0 {vdd}
XB3 bin3 0 0 vddq vddq b3 sky130_fd_sc_hd__buf_1
VB2 bin2 0 {vdd}
XB2 bin2 0 0 vddq vddq b2 sky130_fd_sc_hd__buf_1
VB1 bin1 0 {0}
XB1 bin1 0 0 vddq vddq b1 sky130_fd_sc_hd__buf_1
VB0 bin0 0 {vdd}
XB0 bin0 0 0 vddq vddq b0 sky130_fd_sc_hd__buf_1

* OSCILLATOR AND CLOCK BUFFER
XV vreg 0 vctrl ib b5 b4 b3 b2 b1 b0 osc sq_vco
XC vddc vreg 0 osc ck ckb ckfb sq_ckbuf
CFB ckfb 0 10f

* QUADRATURE DIVIDER WITH THE SERIALIZER LOAD
VRST rstin 0 pwl(0 0 3n 0 3.1n {vdd})
XBR rstin 0 0 vddq vddq rstb sky130_fd_sc_hd__buf_2
XQD vddq 0 ck ckb rstb phase_i phase_q phase_ib phase_qb sq_qdiv
CI phase_i 0 90f
CQ phase_q 0 90f
CIB phase_ib 0 90f
CQB phase_qb 0 90f

.ic v(xv.na)=0 v(xv.nb)=1.3

.control
set num_threads=1
tran 1.81e-11 4.75e-08 0 1.81e-11
meas tran t_first when v(ck)=0.9 rise=1 td=2e-08
meas tran t_last when v(ck)=0.9 rise=17 td=2e-08
let f_ghz = 16/(t_last - t_first)/1e9
echo "f_ghz = $&f_ghz"

.endc
.end
