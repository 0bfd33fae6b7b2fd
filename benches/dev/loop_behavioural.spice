sinquad behavioural loop at N0 = 9.37 with the co-simulated MASH
.include ../../build/corner/tt_27C_1v80.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_lf.spice

.param tref=10n
.param kvco=125e6
.param flock=0.937e9
.param vlock=0.85
.param icp=100u

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 2.3n 100p 100p {tref/2-100p} {tref})
xref1 ref_src 0 0 VDD VDD ref_b sky130_fd_sc_hd__inv_2
xref2 ref_b 0 0 VDD VDD REF sky130_fd_sc_hd__inv_2
vrst rst_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
xrst rst_src 0 0 VDD VDD RST_N sky130_fd_sc_hd__buf_2
* The PFD is held off until the first FB edge has passed. p is 0 in reset,
* so the first FB cycle divides by 8, and REF is placed so that the second
* FB edge lags REF by about 1 ns.
ven en_src 0 pwl(0 0 7n 0 7.1n {vdd})

* BRIDGES
* Every bridge, gate and co-simulation gets explicit small delays, because
* XSPICE defaults to 1 ns.
ain [REF FB RST_N en_src P2 P1 P0] [d_ref d_fb d_rst_n d_en d_p2 d_p1 d_p0] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aout [d_p2_mash d_p1_mash d_p0_mash d_fb_div d_up d_dn] [p2_dac p1_dac p0_dac FB up dn] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

* MASH
* The path of the co-simulation is taken from the run folder, not from
* this deck.
amash [d_fb d_rst_n] [d_p2_mash d_p1_mash d_p0_mash] mash
.model mash d_cosim simulation="ivlng" sim_args=["../../cosim/sq_loop_cosim.vvp"] delay=10p
xbuf2 p2_dac 0 0 VDD VDD P2 sky130_fd_sc_hd__buf_2
xbuf1 p1_dac 0 0 VDD VDD P1 sky130_fd_sc_hd__buf_2
xbuf0 p0_dac 0 0 VDD VDD P0 sky130_fd_sc_hd__buf_2
* sq_div23 P input and 50 um of wire
cp2 P2 0 7f
cp1 P1 0 7f
cp0 P0 0 7f

* PFD
apu d_one pullup
.model pullup d_pullup load=1f
aup d_one d_ref NULL d_clear d_up NULL pfd_flop
adn d_one d_fb NULL d_clear d_dn NULL pfd_flop
.model pfd_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
* 150 ps of reset delay so that both pumps turn fully on
aboth [d_up d_dn] d_both pfd_and
.model pfd_and d_and rise_delay=150p fall_delay=10p
aclear [d_both ~d_en] d_clear pfd_or
.model pfd_or d_or rise_delay=10p fall_delay=10p

* CHARGE PUMP AND FILTER
bcp 0 VCTRL i={icp/vdd*(v(up)-v(dn))}
xlf VCTRL 0 sq_lf

* OSCILLATOR
aosc VCTRL d_osc oscillator
.model oscillator d_osc cntl_array=[0 {vdd}]
+ freq_array=[{flock-kvco*vlock} {flock+kvco*(vdd-vlock)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p

* DIVIDER BY 8 + P
* A 4-bit down counter reloads 8 + p when it reaches 1, and FB is that
* reload state retimed, one oscillator cycle wide. p is read at the reload
* edge, before the p of that FB edge has come back through the buffers.
* Icarus runs one simulation a process and clashes with a Verilator model
* in the same process, so the divider is made of XSPICE gates.
ac0 d_next0 d_osc NULL NULL d_c0 NULL count_one
ac1 d_next1 d_osc NULL NULL d_c1 NULL count_zero
ac2 d_next2 d_osc NULL NULL d_c2 NULL count_one
ac3 d_next3 d_osc NULL NULL d_c3 NULL count_zero
.model count_one d_dff ic=1 clk_delay=10p rise_delay=10p fall_delay=10p
.model count_zero d_dff ic=0 clk_delay=10p rise_delay=10p fall_delay=10p
aload [~d_c3 ~d_c2 ~d_c1 d_c0] d_load gate_and
adown1 [d_c1 d_c0] d_down1 gate_xnor
aborrow2 [~d_c1 ~d_c0] d_borrow2 gate_and
adown2 [d_c2 d_borrow2] d_down2 gate_xor
aborrow3 [~d_c2 ~d_c1 ~d_c0] d_borrow3 gate_and
adown3 [d_c3 d_borrow3] d_down3 gate_xor
aload0 [d_load d_p0] d_load0 gate_and
aload1 [d_load d_p1] d_load1 gate_and
aload2 [d_load d_p2] d_load2 gate_and
anext0 [d_load0 ~d_c0] d_next0 gate_or
anext1 [d_load1 d_down1] d_next1 gate_or
anext2 [d_load2 d_down2] d_next2 gate_or
anext3 [d_load d_down3] d_next3 gate_or
afb d_load d_osc NULL NULL d_fb_div NULL count_zero
.model gate_and d_and rise_delay=10p fall_delay=10p
.model gate_or d_or rise_delay=10p fall_delay=10p
.model gate_xor d_xor rise_delay=10p fall_delay=10p
.model gate_xnor d_xnor rise_delay=10p fall_delay=10p

* LOCK POINT
* zero is the C1 node inside sq_lf
.ic v(VCTRL)={vlock} v(xlf.zero)={vlock}

.control
set num_threads=1
set numdgt=12
* The maximum step is given: without it the dac_bridge edges stop the run
* with a timestep too small.
tran 10p 12u 0 20p
wrdata loop.dat v(REF) v(FB) v(VCTRL)
.endc
.end
