* sq_div23 alone as the end cell, divide by 2 and by 3 against input frequency
.include ../../build/corner/tt_27C_1v80.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_div23.spice

.param fin=2.2g pdc=1.8
.option method=trap

VDD vdd 0 {vdd}
VDUT vddc 0 {vdd}
VSS vss 0 0

* CLOCK THROUGH A KIT INVERTER PAIR
VCK src 0 pulse(0 {vdd} 0 50p 50p {0.5/fin-50p} {1/fin})
XI1 src vss vss vdd vdd ckn sky130_fd_sc_hd__inv_2
XI2 ckn vss vss vdd vdd ck sky130_fd_sc_hd__inv_4

* PROGRAM INPUT THROUGH A KIT BUFFER
VPIN pin 0 {pdc}
XBP pin vss vss vdd vdd p sky130_fd_sc_hd__buf_1

* CELL, LOADED BY A SECOND CELL
XDUT vddc vss ck vddc p ckout modout sq_div23
XLOAD vdd vss ckout modout vss ckout2 modout2 sq_div23

.control
set num_threads=1
echo "fin_ghz p period_ratio ckout_min ckout_max i_dut_ua" > div23_fmax.txt
foreach f 0.25e9 1e9 2.2e9 3e9 3.5e9 3.7e9 3.9e9 4.1e9
  foreach pv 0 1.8
    alterparam fin=$f
    alterparam pdc=$pv
    reset
    let tper = 1/$f
    let tstep = tper/50
    let tstop = 60*tper
    tran $&tstep $&tstop
    let t1 = 20*tper
    meas tran tr5 when v(ckout)=0.9 rise=5
    meas tran tr15 when v(ckout)=0.9 rise=15
    meas tran vmin min v(ckout) from=$&t1 to=$&tstop
    meas tran vmax max v(ckout) from=$&t1 to=$&tstop
    meas tran idut avg i(VDUT) from=$&t1 to=$&tstop
    let ratio = (tr15 - tr5)/10/tper
    let iua = -idut*1e6
    echo "$f $pv $&ratio $&vmin $&vmax $&iua" >> div23_fmax.txt
  end
end
quit
.endc
.end
