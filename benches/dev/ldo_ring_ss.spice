* sq_ldo feeding the ring at ss_125C_1v71, rejection of a 10 MHz ripple on VDD
.include ../../build/corner/ss_125C_1v71.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_bias.spice
.include ../../build/sq_ldo.spice
.include ../../build/sq_vco.spice
.include ../../build/sq_ckbuf.spice
.option method=trap

* SUPPLY AND ENABLE
* 20 mV peak to peak at 10 MHz on VDD, from the start of the run.
.param ripple=10m
VDD vdd 0 dc {vdd} sin({vdd} {ripple} 10Meg 0 0)
XEN vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* BLOCKS
XBIAS vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
XLDO vdd 0 en vref ib_ldo vreg sq_ldo
XPCP ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1

* BAND 10 FROM KIT BUFFERS
VB5 bin5 0 0
XB5 bin5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_1
VB4 bin4 0 0
XB4 bin4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_1
VB3 bin3 0 {vdd}
XB3 bin3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_1
VB2 bin2 0 0
XB2 bin2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_1
VB1 bin1 0 {vdd}
XB1 bin1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_1
VB0 bin0 0 0
XB0 bin0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_1

* RING AND CLOCK BUFFER
* VCTRL is held at 0.85 V through 10 kOhm. CK, CKB and CKFB carry 10 fF each
* in place of the divider inputs.
VCS vctrl_src 0 0.85
XRC vctrl_src vctrl 0 sky130_fd_pr__res_high_po_0p35 L=9.2
XV vreg 0 vctrl ib_vco b5 b4 b3 b2 b1 b0 osc sq_vco
XC vdd vreg 0 osc ck ckb ckfb sq_ckbuf
CCK ck 0 10f
CCKB ckb 0 10f
CFB ckfb 0 10f

.ic v(xv.na)=0 v(xv.nb)=1.3

.control
set num_threads=1
tran 20p 1.2u 0 20p

* OSCILLATOR
meas tran t_first when v(ck)=0.9 rise=1 td=1u
meas tran t_last when v(ck)=0.9 rise=41 td=1u
let f_ghz = 40 / (t_last - t_first) / 1e9
meas tran vreg_mean avg v(vreg) from=1u to=1.2u
meas tran i_ring avg i(vdd) from=1u to=1.2u

* RIPPLE AT 10 MHZ
* Two whole periods, so the ring's own ripple near 1 GHz averages out.
let reg_sine = v(vreg) * sin(2 * PI * 10Meg * time)
let reg_cosine = v(vreg) * cos(2 * PI * 10Meg * time)
let sup_sine = v(vdd) * sin(2 * PI * 10Meg * time)
let sup_cosine = v(vdd) * cos(2 * PI * 10Meg * time)
meas tran reg_s integ reg_sine from=1u to=1.2u
meas tran reg_c integ reg_cosine from=1u to=1.2u
meas tran sup_s integ sup_sine from=1u to=1.2u
meas tran sup_c integ sup_cosine from=1u to=1.2u
let reg_amp = 2 / 0.2e-6 * sqrt(reg_s^2 + reg_c^2)
let sup_amp = 2 / 0.2e-6 * sqrt(sup_s^2 + sup_c^2)
let rej_10m = db(reg_amp / sup_amp)
print f_ghz vreg_mean reg_amp sup_amp rej_10m
.endc
.end
