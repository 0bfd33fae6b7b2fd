* sq_pfd driving sq_cp, pump current against phase error
.include ../../build/corner/tt_27C_1v80.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_pfd.spice
.include ../../build/sq_cp.spice
.param lag=0 vc=0.85 en=1 code1=1 code0=1

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vpfd vddp 0 {vdd}
vcp vddc 0 {vdd}
ven en 0 {en*vdd}
vhold hold 0 0
ib ibn 0 10u
vmid vmid 0 0.85
vctrl vctrl 0 {vc}

* REFERENCE AND FEEDBACK THROUGH PAD-LIKE INVERTER PAIRS
vref refs 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vfb fbs 0 pulse(0 {vdd} {5n+lag} 100p 100p 4.9n 10n)
xr1 refs 0 0 vdd vdd refm sky130_fd_sc_hd__inv_2
xr2 refm 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
xf1 fbs 0 0 vdd vdd fbm sky130_fd_sc_hd__inv_2
xf2 fbm 0 0 vdd vdd fb sky130_fd_sc_hd__inv_4


* PUMP CODE 3, THROUGH KIT INVERTERS
vc1 c1s 0 {(1-code1)*vdd}
vc0 c0s 0 {(1-code0)*vdd}
xc1 c1s 0 0 vdd vdd pc1 sky130_fd_sc_hd__inv_2
xc0 c0s 0 0 vdd vdd pc0 sky130_fd_sc_hd__inv_2
* DEVICES UNDER TEST
xpfd vddp 0 ref fb en up upb dn dnb sq_pfd
xcp vddc 0 up upb dn dnb ibn hold vmid vctrl pc1 pc0 sq_cp

.control
set num_threads=1
option method=trap
save i(vctrl) i(vpfd) i(vcp) v(up) v(dn)
foreach lag -2n -1.5n -1n -0.5n -0.2n -0.1n -0.05n -0.02n 0 0.02n 0.05n 0.1n 0.2n 0.5n 1n 1.5n 2n
  alterparam lag=$lag
  reset
  tran 10p 75n 25n
  meas tran icp avg i(vctrl) from=35n to=75n
  meas tran ipfd avg i(vpfd) from=35n to=75n
  meas tran icps avg i(vcp) from=35n to=75n
  echo "lag $lag icp $&icp ipfd $&ipfd icps $&icps"
  destroy all
end

* PFD DISABLED WITH CLOCKS RUNNING
alterparam lag=1n
alterparam en=0
reset
tran 10p 75n 25n
meas tran ileak avg i(vctrl) from=35n to=75n
echo "en low icp $&ileak"
.endc
.end
