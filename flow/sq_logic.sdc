# CLOCKS
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]

# The fastest FB is the ring's 1.644 GHz (band 0, VCTRL 1.25 V, ff_n40C_1v89)
# over the least ratio of 8, or 4.87 ns, rounded down for margin. The period
# also holds p[2:0] early enough for sq_fbdiv (PORT BUDGETS below).
create_clock -name clk_fb -period 4.8 [get_ports clk_fb]

# A peripheral bus of 100 MHz, as is usual on an SoC of this node
create_clock -name pclk -period 10.0 [get_ports pclk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The three clocks are unrelated. Every crossing goes through two-flop
# synchronisers, a Gray count or a toggle handshake whose data is held still.
set_clock_groups -asynchronous -group clk_ref -group clk_fb -group pclk

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready}]
set status_outputs [get_ports {band[*] pc[*] en_bias en_ldo en_vco pfd_en hold qdiv_rstb lock lol cal_fail}]

set at_pclk [at_mean_arrival pclk]
set_input_delay {*}$at_pclk -max 3.0 $apb_inputs
set_input_delay {*}$at_pclk -min 0.0 $apb_inputs
set_output_delay {*}$at_pclk -max 3.0 $apb_outputs
set_output_delay {*}$at_pclk -min 0.0 $apb_outputs

# P is the divider word for sq_fbdiv. Its latches (sq_pret) close when ck3
# falls, a fixed number of ring periods after the FB edge, and fewest in a
# divide-by-8 cycle; they do not close a fixed time before the next FB edge.
# So p must reach the P pins within that count of ring periods after FB, in
# every cycle. clk_fb's 4.8 ns with 2.0 ns of output delay holds p at the
# port to 2.6 ns (4.8 - 2.0 - 0.2 of uncertainty) after clk_fb reaches the
# registers, which is the tree's latency after the FB edge, and the wire to
# sq_fbdiv adds to it. So the 4.8 ns period also times p: clk_fb must not be
# relaxed to FB's 10 ns period in lock, which with this output delay would
# let p reach the port 7.8 ns after clk_fb reaches the registers.
set at_fb [at_mean_arrival clk_fb]
set_output_delay {*}$at_fb -max 2.0 [get_ports {p[*]}]
set_output_delay {*}$at_fb -min 0.0 [get_ports {p[*]}]

set at_ref [at_mean_arrival clk_ref]
set_output_delay {*}$at_ref -max 2.0 $status_outputs
set_output_delay {*}$at_ref -min 0.0 $status_outputs

# rst_n reaches only the reset synchronisers' asynchronous pins, and each
# domain releases its own reset two of its edges later.
set_false_path -from [get_ports rst_n]
