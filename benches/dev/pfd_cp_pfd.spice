* sq_pfd reset pulse, output skew and supply current
.include ../../build/corner/tt_27C_1v80.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_pfd.spice
.include ../../build/sq_cp.spice
.param lag=0 code1=1 code0=1

* SUPPLIES AND PUMP BIAS
vdd vdd 0 {vdd}
vpfd vddp 0 {vdd}
vcp vddc 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
ib ibn 0 10u
vmid vmid 0 0.85
vctrl vctrl 0 0.85

* REFERENCE AND FEEDBACK THROUGH PAD-LIKE INVERTER PAIRS
vref refs 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vfb fbs 0 pulse(0 {vdd} {2n+lag} 100p 100p 4.9n 10n)
xr1 refs 0 0 vdd vdd refm sky130_fd_sc_hd__inv_2
xr2 refm 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
xf1 fbs 0 0 vdd vdd fbm sky130_fd_sc_hd__inv_2
xf2 fbm 0 0 vdd vdd fb sky130_fd_sc_hd__inv_4


* PUMP CODE 3, THROUGH KIT INVERTERS
vc1 c1s 0 {(1-code1)*vdd}
vc0 c0s 0 {(1-code0)*vdd}
xc1 c1s 0 0 vdd vdd pc1 sky130_fd_sc_hd__inv_2
xc0 c0s 0 0 vdd vdd pc0 sky130_fd_sc_hd__inv_2
* DEVICE UNDER TEST, LOADED BY THE PUMP
xpfd vddp 0 ref fb en up upb dn dnb sq_pfd
xcp vddc 0 up upb dn dnb ibn hold vmid vctrl pc1 pc0 sq_cp

.control
set num_threads=1
option method=trap
tran 2p 62n 20n
meas tran tur when v(up)=0.9 rise=2
meas tran tdr when v(dn)=0.9 rise=2
meas tran tuf when v(up)=0.9 fall=2
meas tran tdf when v(dn)=0.9 fall=2
meas tran tubf when v(upb)=0.9 fall=2
meas tran tubr when v(upb)=0.9 rise=2
meas tran tdbf when v(dnb)=0.9 fall=2
meas tran tdbr when v(dnb)=0.9 rise=2
meas tran tref when v(ref)=0.9 rise=2
meas tran ivdd avg i(vpfd) from=22n to=62n
let overlap = min(tuf,tdf) - max(tur,tdr)
let skew_up_rise = tubf - tur
let skew_up_fall = tubr - tuf
let skew_dn_rise = tdbf - tdr
let skew_dn_fall = tdbr - tdf
let clk_to_up = tur - tref
let power = -ivdd*v(vdd)[0]
print overlap skew_up_rise skew_up_fall skew_dn_rise skew_dn_fall clk_to_up power
.endc
.end
