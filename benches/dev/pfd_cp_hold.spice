* sq_cp HOLD settling of the filter capacitance to VMID, and pump recovery after HOLD
.include ../../build/corner/tt_27C_1v80.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_cp.spice
.param v0=0.45 code1=1 code0=1

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcp vddc 0 {vdd}
ib ibn 0 10u

* VMID AS THE BIAS CELL SHOWS IT, 30 KOHM SOURCE
vmids vmids 0 0.85
rmid vmids vmid 30k

* PUMP IDLE, HOLD RISES AT 100 NS
vu us 0 {vdd}
xu1 us 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xu2 up 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xd1 us 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xd2 dn 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
vh hs 0 pulse({vdd} 0 100n 100p 100p 1 2)
xh1 hs 0 0 vdd vdd hold sky130_fd_sc_hd__inv_2


* PUMP CODE 3, THROUGH KIT INVERTERS
vc1 c1s 0 {(1-code1)*vdd}
vc0 c0s 0 {(1-code0)*vdd}
xc1 c1s 0 0 vdd vdd pc1 sky130_fd_sc_hd__inv_2
xc0 c0s 0 0 vdd vdd pc0 sky130_fd_sc_hd__inv_2
* C1 PLUS C2 OF THE FILTER
xcp vddc 0 up upb dn dnb ibn hold vmid vctrl pc1 pc0 sq_cp
cload vctrl 0 61p
.ic v(vctrl)={v0}

* RECOVERY, HOLD FALLS AT 100 NS WITH UP OR DN ASSERTED
ibr ibr 0 10u
ibd ibd 0 10u
vrs rs 0 pulse(0 {vdd} 100n 100p 100p 1 2)
xr1 rs 0 0 vdd vdd holdr sky130_fd_sc_hd__inv_2
va as 0 0
xa1 as 0 0 vdd vdd hi sky130_fd_sc_hd__inv_2
xa2 hi 0 0 vdd vdd lo sky130_fd_sc_hd__inv_2
vcu vcu 0 0.85
vcd vcd 0 0.85
xcpu vddc 0 hi lo lo hi ibr holdr vcu vcu pc1 pc0 sq_cp
xcpd vddc 0 lo hi hi lo ibd holdr vcd vcd pc1 pc0 sq_cp

.control
set num_threads=1
option method=trap
foreach v 0.45 1.25
  alterparam v0=$v
  reset
  tran 5n 20u 0 10n
  if $v < 0.85
    meas tran t10mv when v(vctrl)=0.84 cross=1
    meas tran t1mv when v(vctrl)=0.849 cross=1
  else
    meas tran t10mv when v(vctrl)=0.86 cross=1
    meas tran t1mv when v(vctrl)=0.851 cross=1
  end
  meas tran vend find v(vctrl) at=20u
  meas tran vmidend find v(vmid) at=20u
  echo "start $v settle10mv $&t10mv settle1mv $&t1mv vend $&vend vmid $&vmidend"
  destroy all
end

* Gear for this run only, because trap rings on the current of a node held by a source.
reset
option method=gear
tran 1n 3u 0 5n
meas tran iupend find i(vcu) at=3u
meas tran idnend find i(vcd) at=3u
let uplim = 0.99 * iupend
let dnlim = 0.99 * idnend
meas tran tup when i(vcu)=uplim cross=last
meas tran tdn when i(vcd)=dnlim cross=last
echo "release up $&iupend to 1% at $&tup, down $&idnend to 1% at $&tdn (HOLD falls at 100n)"
.endc
.end
