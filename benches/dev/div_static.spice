* sq_fbdiv with static P, every N from 8 to 15 at 1 GHz and 2.2 GHz
.include ../../build/corner/tt_27C_1v80.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_div23.spice
.include ../../build/sq_pret.spice
.include ../../spice/sq_fbdiv.spice

.param fin=1g p2dc=0 p1dc=0 p0dc=0
.option method=trap

VDD vdd 0 {vdd}
VDIV vddd 0 {vdd}
VSS vss 0 0

* CLOCK THROUGH A KIT INVERTER PAIR
VCK src 0 pulse(0 {vdd} 0 50p 50p {0.5/fin-50p} {1/fin})
XI1 src vss vss vdd vdd ckn sky130_fd_sc_hd__inv_2
XI2 ckn vss vss vdd vdd ck sky130_fd_sc_hd__inv_4

* DIVIDE WORD THROUGH KIT BUFFERS
VP2 p2in 0 {p2dc*vdd}
VP1 p1in 0 {p1dc*vdd}
VP0 p0in 0 {p0dc*vdd}
XB2 p2in vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
XB1 p1in vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
XB0 p0in vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2

XDIV vddd vss ck p2 p1 p0 fb sq_fbdiv
* PFD input and the logic clock tree
CFB fb vss 20f

.control
set num_threads=1
echo "fin n period_ratio high_ns rise_ps fb_min fb_max i_div_ua" > div_static.txt
foreach f 1e9 2.2e9
  foreach n 8 9 10 11 12 13 14 15
    let code = $n - 8
    let b2 = floor(code/4)
    let b1 = floor((code - 4*b2)/2)
    let b0 = code - 4*b2 - 2*b1
    alterparam fin=$f
    alterparam p2dc=$&b2
    alterparam p1dc=$&b1
    alterparam p0dc=$&b0
    reset
    let tper = 1/$f
    let tstep = tper/50
    let tstop = 100*tper
    tran $&tstep $&tstop
    meas tran ta when v(fb)=0.9 rise=3
    meas tran tb when v(fb)=0.9 rise=6
    meas tran tf when v(fb)=0.9 fall=3
    meas tran t10 when v(fb)=0.18 rise=3
    meas tran t90 when v(fb)=1.62 rise=3
    meas tran vmin min v(fb) from=$&ta to=$&tb
    meas tran vmax max v(fb) from=$&ta to=$&tb
    meas tran idiv avg i(VDIV) from=$&ta to=$&tb
    let ratio = (tb - ta)/3/tper
    let high = (tf - ta)*1e9
    let rise = (t90 - t10)*1e12
    let iua = -idiv*1e6
    echo "$f $n $&ratio $&high $&rise $&vmin $&vmax $&iua" >> div_static.txt
  end
end
quit
.endc
.end
