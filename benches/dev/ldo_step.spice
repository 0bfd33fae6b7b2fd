* sq_ldo with sq_bias, load step between 0.5 and 1.5 mA at tt_27C_1v80
.include ../../build/corner/tt_27C_1v80.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_bias.spice
.include ../../build/sq_ldo.spice

* SUPPLY AND ENABLE
VDD vdd 0 dc {vdd}
XEN vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* BLOCKS
XBIAS vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
XLDO vdd 0 en vref ib_ldo vreg sq_ldo

* LOADS
* 2.6 kOhm stays on (0.5 mA). A kit switch adds 1.3 kOhm (1 mA more) from 5 us
* to 10 us, driven through a kit buffer for real edges.
RBASE vreg 0 2.6k
CRING vreg 0 200f
VSTEP step_in 0 pwl 0 0 5u 0 5.05u {vdd} 10u {vdd} 10.05u 0
XSTEP step_in 0 0 vdd vdd step sky130_fd_sc_hd__buf_4
RSTEP vreg vsw 1.3k
XSW vsw step 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4
XPCP ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XPVCO ib_vco ib_vco vreg vreg sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1

.control
set num_threads=1
option klu method=trap
tran 2n 15u 0 2n

* LEVELS BEFORE, DURING AND AFTER
meas tran vreg_light find v(vreg) at=4.9u
meas tran vreg_heavy find v(vreg) at=9.9u
meas tran vreg_end find v(vreg) at=14.9u
meas tran i_heavy find i(vdd) at=9.9u
meas tran i_light find i(vdd) at=4.9u

* LOAD RISING
meas tran undershoot_v min v(vreg) from=5u to=10u
meas tran overshoot_rise_v max v(vreg) from=5.3u to=10u
let err_rise = abs(v(vreg) - vreg_heavy)
meas tran t_settle_rise when err_rise=2m cross=last from=5u to=10u

* LOAD FALLING
meas tran overshoot_v max v(vreg) from=10u to=15u
meas tran undershoot_fall_v min v(vreg) from=10.3u to=15u
let err_fall = abs(v(vreg) - vreg_end)
meas tran t_settle_fall when err_fall=2m cross=last from=10u to=15u

let undershoot_mv = (vreg_light - undershoot_v) * 1e3
let overshoot_mv = (overshoot_v - vreg_heavy) * 1e3
let ring_rise_mv = (overshoot_rise_v - vreg_heavy) * 1e3
let ring_fall_mv = (vreg_end - undershoot_fall_v) * 1e3
let settle_rise_us = (t_settle_rise - 5.05u) * 1e6
let settle_fall_us = (t_settle_fall - 10.05u) * 1e6
let load_reg_mv = (vreg_light - vreg_heavy) * 1e3
print undershoot_mv overshoot_mv ring_rise_mv ring_fall_mv settle_rise_us settle_fall_us load_reg_mv
.endc
.end
