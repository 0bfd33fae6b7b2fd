* sq_cp currents against VCTRL, mismatch and leakage
.include ../../build/corner/tt_27C_1v80.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_cp.spice
.param vc=0.85 vm=0.85 up=0 dn=0 hold=0 code1=1 code0=1

* SUPPLIES AND BIAS SINK
vdd vdd 0 {vdd}
vcp vddc 0 {vdd}
ib ibn 0 10u
vmid vmid 0 {vm}
vctrl vctrl 0 {vc}

* STATIC DRIVES THROUGH KIT INVERTERS
vu us 0 {(1-up)*vdd}
vd ds 0 {(1-dn)*vdd}
vh hs 0 {(1-hold)*vdd}
xu1 us 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xu2 up 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xd1 ds 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xd2 dn 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xh1 hs 0 0 vdd vdd hold sky130_fd_sc_hd__inv_2


* PUMP CODE 3, THROUGH KIT INVERTERS
vc1 c1s 0 {(1-code1)*vdd}
vc0 c0s 0 {(1-code0)*vdd}
xc1 c1s 0 0 vdd vdd pc1 sky130_fd_sc_hd__inv_2
xc0 c0s 0 0 vdd vdd pc0 sky130_fd_sc_hd__inv_2
* DEVICE UNDER TEST
xcp vddc 0 up upb dn dnb ibn hold vmid vctrl pc1 pc0 sq_cp

.control
set num_threads=1
foreach v 0.45 0.85 1.25
  alterparam vc=$v
  alterparam up=1
  alterparam dn=0
  reset
  op
  set iupv = $&i(vctrl)
  echo "iup $v $&i(vctrl) sp1 $&v(xcp.sp1) spr $&v(xcp.spr) ap $&v(xcp.ap) bn $&v(xcp.bn)"
  alterparam up=0
  alterparam dn=1
  reset
  op
  let idn = -i(vctrl)
  let mis = 200 * ($iupv - idn) / ($iupv + idn)
  echo "idn $v $&i(vctrl) sn1 $&v(xcp.sn1) sn0 $&v(xcp.sn0) an $&v(xcp.an) bn $&v(xcp.bn)"
  echo "mismatch $v $&mis %"
  alterparam dn=0
  reset
  op
  echo "ioff $v $&i(vctrl) isup $&i(vcp) vx $&v(xcp.vx) ap $&v(xcp.ap) an $&v(xcp.an) sp1 $&v(xcp.sp1) sn1 $&v(xcp.sn1) ib $&v(ibn) vbpc $&v(xcp.vbpc) vbnc $&v(xcp.vbnc)"
  alterparam up=1
  alterparam dn=1
  reset
  op
  echo "iboth $v $&i(vctrl)"
  alterparam up=1
  alterparam dn=0
  alterparam hold=1
  alterparam vm=$v
  reset
  op
  echo "iholdup $v $&i(vctrl)"
  alterparam up=0
  alterparam dn=1
  reset
  op
  echo "iholddn $v $&i(vctrl)"
  alterparam dn=0
  alterparam hold=0
  alterparam vm=0.85
end
.endc
.end
