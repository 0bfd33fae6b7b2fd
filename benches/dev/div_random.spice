* sq_fbdiv with P changing after every FB edge, a fixed pseudo-random sequence of N
* N sequence, word k is presented after FB edge k: 9 12 12 9 10 12 11 12 8 12 8 11
.include ../../build/corner/tt_27C_1v80.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_div23.spice
.include ../../spice/sq_fbdiv.spice

.param fin=1g
.option method=trap

VDD vdd 0 {vdd}
VDIV vddd 0 {vdd}
VSS vss 0 0

* CLOCK THROUGH A KIT INVERTER PAIR
VCK src 0 pulse(0 {vdd} 0 50p 50p {0.5/fin-50p} {1/fin})
XI1 src vss vss vdd vdd ckn sky130_fd_sc_hd__inv_2
XI2 ckn vss vss vdd vdd ck sky130_fd_sc_hd__inv_4

XDIV vddd vss ck p2 p1 p0 fb sq_fbdiv
CFB fb vss 20f

* LOGIC STAND-IN
* Three rings of twelve flip-flops step once per FB edge. Their outputs change
* 1.9 ns after the edge and reach P through kit buffers about 2 ns after it,
* the latest the co-simulated logic is allowed.
.model tofb adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model todiv dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f)
.model ff d_dff(clk_delay=1.9n set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
VINIT init 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
ABFB [fb init] [fbd initd] tofb

* LANE P0, bits 100100100001
AR0_0 r0_11 fbd initd NULL r0_0 NULL ff
AR0_1 r0_0 fbd NULL initd r0_1 NULL ff
AR0_2 r0_1 fbd NULL initd r0_2 NULL ff
AR0_3 r0_2 fbd initd NULL r0_3 NULL ff
AR0_4 r0_3 fbd NULL initd r0_4 NULL ff
AR0_5 r0_4 fbd NULL initd r0_5 NULL ff
AR0_6 r0_5 fbd initd NULL r0_6 NULL ff
AR0_7 r0_6 fbd NULL initd r0_7 NULL ff
AR0_8 r0_7 fbd NULL initd r0_8 NULL ff
AR0_9 r0_8 fbd NULL initd r0_9 NULL ff
AR0_10 r0_9 fbd NULL initd r0_10 NULL ff
AR0_11 r0_10 fbd initd NULL r0_11 NULL ff
ABP0 [r0_0] [p0lg] todiv
XBP0 p0lg vss vss vdd vdd p0 sky130_fd_sc_hd__buf_1

* LANE P1, bits 000010100001
AR1_0 r1_11 fbd NULL initd r1_0 NULL ff
AR1_1 r1_0 fbd NULL initd r1_1 NULL ff
AR1_2 r1_1 fbd NULL initd r1_2 NULL ff
AR1_3 r1_2 fbd NULL initd r1_3 NULL ff
AR1_4 r1_3 fbd initd NULL r1_4 NULL ff
AR1_5 r1_4 fbd NULL initd r1_5 NULL ff
AR1_6 r1_5 fbd initd NULL r1_6 NULL ff
AR1_7 r1_6 fbd NULL initd r1_7 NULL ff
AR1_8 r1_7 fbd NULL initd r1_8 NULL ff
AR1_9 r1_8 fbd NULL initd r1_9 NULL ff
AR1_10 r1_9 fbd NULL initd r1_10 NULL ff
AR1_11 r1_10 fbd initd NULL r1_11 NULL ff
ABP1 [r1_0] [p1lg] todiv
XBP1 p1lg vss vss vdd vdd p1 sky130_fd_sc_hd__buf_1

* LANE P2, bits 011001010100
AR2_0 r2_11 fbd NULL initd r2_0 NULL ff
AR2_1 r2_0 fbd initd NULL r2_1 NULL ff
AR2_2 r2_1 fbd initd NULL r2_2 NULL ff
AR2_3 r2_2 fbd NULL initd r2_3 NULL ff
AR2_4 r2_3 fbd NULL initd r2_4 NULL ff
AR2_5 r2_4 fbd initd NULL r2_5 NULL ff
AR2_6 r2_5 fbd NULL initd r2_6 NULL ff
AR2_7 r2_6 fbd initd NULL r2_7 NULL ff
AR2_8 r2_7 fbd NULL initd r2_8 NULL ff
AR2_9 r2_8 fbd initd NULL r2_9 NULL ff
AR2_10 r2_9 fbd NULL initd r2_10 NULL ff
AR2_11 r2_10 fbd NULL initd r2_11 NULL ff
ABP2 [r2_0] [p2lg] todiv
XBP2 p2lg vss vss vdd vdd p2 sky130_fd_sc_hd__buf_1

* In the ring word k sits in r*_0 after FB edge k, so the period from FB edge
* k+1 to k+2 must be 8 plus that word.
.control
set num_threads=1
foreach f 1e9 2.2e9
  alterparam fin=$f
  reset
  let tper = 1/$f
  let tstep = tper/50
  let tstop = 40*12.5*tper
  tran $&tstep $&tstop
  let bad = 0
  let checked = 0
  let lag = 0
  let k = 3
  let last2 = 0
  while k < 36
    let k1 = k + 1
    let k2 = k + 2
    meas tran t0 when v(fb)=0.9 rise=$&k
    meas tran t1 when v(fb)=0.9 rise=$&k1
    meas tran t2 when v(fb)=0.9 rise=$&k2
    let ts = t0 + 3n
    meas tran w2 find v(p2) at=$&ts
    meas tran w1 find v(p1) at=$&ts
    meas tran w0 find v(p0) at=$&ts
    let tv = t0 + 0.5n
    meas tran tp when v(p2)=0.9 cross=1 from=$&tv to=$&ts
    let moved = (w2 gt 0.9) ne (last2 gt 0.9)
    if moved and (tp - t0 gt lag)
      let lag = tp - t0
    end
    let last2 = w2
    let want = 8 + 4*(w2 gt 0.9) + 2*(w1 gt 0.9) + (w0 gt 0.9)
    let got = (t2 - t1)/tper
    if abs(got - want) gt 0.05
      let bad = bad + 1
    end
    let checked = checked + 1
    echo "fin $f edge $&k word $&want next period $&got"
    let k = k + 1
  end
  let lagns = lag*1e9
  echo "RESULT fin $f checked $&checked bad $&bad latest P2 change after FB ns $&lagns"
end
quit
.endc
.end
