* sq_qdiv at a 1 GHz clock with the serializer load
.include ../../build/corner/tt_27C_1v80.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_qdiv.spice

.param fck=1g trel=10.3n
.option method=trap

VDD vdd 0 {vdd}
VQD vddq 0 {vdd}
VSS vss 0 0

* COMPLEMENTARY CLOCKS THROUGH MATCHED KIT INVERTER PAIRS
VCKA srca 0 pulse({vdd} 0 0 100p 100p {0.5/fck-100p} {1/fck})
VCKB srcb 0 pulse(0 {vdd} 0 100p 100p {0.5/fck-100p} {1/fck})
XIA1 srca vss vss vdd vdd cka sky130_fd_sc_hd__inv_2
XIA2 cka vss vss vdd vdd ck sky130_fd_sc_hd__clkinv_8
XIB1 srcb vss vss vdd vdd ckba sky130_fd_sc_hd__inv_2
XIB2 ckba vss vss vdd vdd ckb sky130_fd_sc_hd__clkinv_8

* RESET FROM A KIT BUFFER, RELEASED MID-CYCLE
VRST rstin 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
XBR rstin vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2

XQD vddq vss ck ckb rstb i q ib qb sq_qdiv

* SERIALIZER LOAD, 60 fF OF GATE AND 30 fF OF WIRE A PHASE
CGI i vss 60f
CWI i vss 30f
CGQ q vss 60f
CWQ q vss 30f
CGIB ib vss 60f
CWIB ib vss 30f
CGQB qb vss 60f
CWQB qb vss 30f

.control
set num_threads=1
tran 2p 60n

* START FROM RESET
meas tran i_rst find v(i) at=9n
meas tran q_rst find v(q) at=9n
meas tran ib_rst find v(ib) at=9n
meas tran qb_rst find v(qb) at=9n
meas tran ck_after when v(ck)=0.9 rise=1 from=10.4n
meas tran i_first when v(i)=0.9 rise=1 from=10n
meas tran q_first when v(q)=0.9 rise=1 from=10n
meas tran ib_first when v(ib)=0.9 rise=1 from=10n
meas tran qb_first when v(qb)=0.9 rise=1 from=10n
let i_lag_ps = (i_first - ck_after)*1e12
let order_ok = (q_first gt i_first) and (ib_first gt q_first) and (qb_first gt ib_first)
echo "reset levels I Q IB QB $&i_rst $&q_rst $&ib_rst $&qb_rst"
echo "first I edge after the first CK rise following release, ps $&i_lag_ps, I Q IB QB order ok $&order_ok"

* CLOCK EDGES
meas tran ck_r trig v(ck) val=0.18 rise=30 targ v(ck) val=1.62 rise=30
meas tran ck_f trig v(ck) val=1.62 fall=30 targ v(ck) val=0.18 fall=30
meas tran ckb_r trig v(ckb) val=0.18 rise=30 targ v(ckb) val=1.62 rise=30

* SPACINGS AND DUTY CYCLE OVER ONE OUTPUT PERIOD
meas tran tri when v(i)=0.9 rise=8
meas tran trq when v(q)=0.9 rise=8
meas tran trib when v(ib)=0.9 rise=8
meas tran trqb when v(qb)=0.9 rise=8
meas tran tri2 when v(i)=0.9 rise=9
let s1 = (trq - tri)*1e12
let s2 = (trib - trq)*1e12
let s3 = (trqb - trib)*1e12
let s4 = (tri2 - trqb)*1e12
echo "spacings I-Q Q-IB IB-QB QB-I ps $&s1 $&s2 $&s3 $&s4"
meas tran hi_i trig v(i) val=0.9 rise=8 targ v(i) val=0.9 fall=8
meas tran hi_q trig v(q) val=0.9 rise=8 targ v(q) val=0.9 fall=8
meas tran hi_ib trig v(ib) val=0.9 rise=8 targ v(ib) val=0.9 fall=9
meas tran hi_qb trig v(qb) val=0.9 rise=8 targ v(qb) val=0.9 fall=9
let per = tri2 - tri
let d_i = 100*hi_i/per
let d_q = 100*hi_q/per
let d_ib = 100*hi_ib/per
let d_qb = 100*hi_qb/per
echo "duty I Q IB QB % $&d_i $&d_q $&d_ib $&d_qb"

* OUTPUT EDGES, 10 TO 90%
meas tran tr_i trig v(i) val=0.18 rise=8 targ v(i) val=1.62 rise=8
meas tran tf_i trig v(i) val=1.62 fall=8 targ v(i) val=0.18 fall=8
meas tran tr_q trig v(q) val=0.18 rise=8 targ v(q) val=1.62 rise=8
meas tran tf_q trig v(q) val=1.62 fall=8 targ v(q) val=0.18 fall=8
meas tran tr_ib trig v(ib) val=0.18 rise=8 targ v(ib) val=1.62 rise=8
meas tran tf_ib trig v(ib) val=1.62 fall=8 targ v(ib) val=0.18 fall=8
meas tran tr_qb trig v(qb) val=0.18 rise=8 targ v(qb) val=1.62 rise=8
meas tran tf_qb trig v(qb) val=1.62 fall=8 targ v(qb) val=0.18 fall=8

* SUPPLY OVER TEN OUTPUT PERIODS
let t40 = tri + 10*per
meas tran iq avg i(VQD) from=$&tri to=$&t40
let p_mw = -iq*1.8*1e3
echo "supply current uA $&iq power mW $&p_mw"
quit
.endc
.end
