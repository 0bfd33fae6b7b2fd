* sq_fbdiv with P changing after every FB edge, a fixed pseudo-random sequence of N
* N sequence, word k is presented after FB edge k: 9 12 12 9 10 12 11 12 8 12 8 11
.include ../../build/corner/tt_27C_1v80.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_div23.spice
.include ../../build/sq_pret.spice
.include ../../spice/sq_fbdiv.spice

.param fin=1g tlog=1.9n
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
* Three rings of twelve flip-flops step once per FB edge and reach P through
* kit buffers. A clock delay of 10 ps puts the P change about 150 ps after the
* edge and 1.9 ns puts it about 2 ns after, the two ends of the logic's range.
.model tofb adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model todiv dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f)
.model ff d_dff(clk_delay={tlog} set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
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
XBP0 p0lg vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2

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
XBP1 p1lg vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2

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
XBP2 p2lg vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2

* In the ring word k sits in r*_0 after FB edge k, so the period from FB edge
* k+1 to k+2 must be 8 plus that word. The last sweep moves the P change later
* at 1 GHz to find the end of the window.
.control
set num_threads=1
echo "fin tlog_ns checked bad first_change_ns last_change_ns" > div_random.txt
compose fins values 1e9 1e9 2.2e9 2.2e9 1e9 1e9 1e9 1e9 1e9
compose tlogs values 10e-12 1.9e-9 10e-12 1.9e-9 4.6e-9 4.8e-9 5.0e-9 5.2e-9 5.4e-9
let run = 0
while run < length(fins)
  let f = fins[run]
  let d = tlogs[run]
  alterparam fin=$&f
  alterparam tlog=$&d
  reset
  let tper = 1/f
  let tstep = tper/50
  let tstop = 40*12.5*tper
  tran $&tstep $&tstop
  let bad = 0
  let checked = 0
  let first = 1
  let last = 0
  let prev2 = 0
  let prev1 = 0
  let prev0 = 0
  let k = 3
  while k < 36
    let k1 = k + 1
    let k2 = k + 2
    meas tran t0 when v(fb)=0.9 rise=$&k
    meas tran t1 when v(fb)=0.9 rise=$&k1
    meas tran t2 when v(fb)=0.9 rise=$&k2
    let ts = t1 - 0.05n
    meas tran w2 find v(p2) at=$&ts
    meas tran w1 find v(p1) at=$&ts
    meas tran w0 find v(p0) at=$&ts
    if (w2 gt 0.9) ne (prev2 gt 0.9)
      meas tran tc when v(p2)=0.9 cross=1 from=$&t0 to=$&ts
      let first = min(first, tc - t0)
      let last = max(last, tc - t0)
    end
    if (w1 gt 0.9) ne (prev1 gt 0.9)
      meas tran tc when v(p1)=0.9 cross=1 from=$&t0 to=$&ts
      let first = min(first, tc - t0)
      let last = max(last, tc - t0)
    end
    if (w0 gt 0.9) ne (prev0 gt 0.9)
      meas tran tc when v(p0)=0.9 cross=1 from=$&t0 to=$&ts
      let first = min(first, tc - t0)
      let last = max(last, tc - t0)
    end
    let prev2 = w2
    let prev1 = w1
    let prev0 = w0
    let want = 8 + 4*(w2 gt 0.9) + 2*(w1 gt 0.9) + (w0 gt 0.9)
    let got = (t2 - t1)/tper
    if abs(got - want) gt 0.05
      let bad = bad + 1
    end
    let checked = checked + 1
    let k = k + 1
  end
  let dns = d*1e9
  let firstns = first*1e9
  let lastns = last*1e9
  echo "$&f $&dns $&checked $&bad $&firstns $&lastns" >> div_random.txt
  let run = run + 1
end
quit
.endc
.end
