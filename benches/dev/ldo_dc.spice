* sq_ldo with sq_bias, regulation, headroom, DC loop gain, drift and power at tt_27C_1v80
.include ../../build/corner/tt_27C_1v80.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_bias.spice
.include ../../build/sq_ldo.spice

* SUPPLY AND ENABLE
* VDDL and VOUT are 0 V ammeters, so the regulator's own current can be told
* from the current it passes to the load.
VDD vdd 0 dc {vdd}
VDDL vdd vddl dc 0
XEN vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* BLOCKS
XBIAS vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
XLDO vddl 0 en vref ib_ldo vreg sq_ldo
VOUT vreg vload dc 0

* LOADS
* The ring stands in as 1.6 kOhm, the 0.8 mA that sq_vco and sq_ckbuf draw at
* band 13 and VCTRL 0.85 V from 1.3 V. 2.6 kOhm and 870 Ohm are the 0.5 and
* 1.5 mA ends. IINJ feeds 1 A of AC into VREG for the output resistance.
.param rring=1.6k
RRING vload 0 {rring}
IINJ 0 vreg dc 0 ac 1
XPCP ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XPVCO ib_vco ib_vco vload vload sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1

.control
set num_threads=1
option klu

* OPERATING POINT AND POWER
op
let i_ldo = i(vddl) - i(vout)
let p_ldo_mw = i_ldo * v(vdd) * 1e3
let i_load = i(vout)
print v(vref) v(vreg) v(xldo.gp) v(xldo.ea) i_load i_ldo p_ldo_mw

* LOOP GAIN FROM OUTPUT RESISTANCE
* The open-loop figure is the pass's output conductance in parallel with the
* stand-in, both from the operating point. The loop gain is their ratio to the
* closed-loop output resistance, less one.
foreach rload 2.6k 1.6k 870
  alter rring = $rload
  op
  let g_pass = @m.xldo.xmp4a.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xldo.xmp4b.msky130_fd_pr__pfet_01v8_lvt[gds]
  let r_open = 1 / (g_pass + 1 / $rload)
  let i_pass = i(vout)
  set r_open = "$&r_open"
  set i_pass = "$&i_pass"
  ac lin 1 10 10
  let r_closed = mag(v(vreg))
  let loop_gain_db = db($r_open / r_closed - 1)
  echo "i_load = $i_pass"
  echo "r_open = $r_open"
  print r_closed loop_gain_db
end
alter rring = 1.6k

* LINE AND HEADROOM
dc VDD 1.71 1.89 0.01
meas dc vreg_171 find v(vreg) at=1.71
meas dc vreg_189 find v(vreg) at=1.89
meas dc vref_171 find v(vref) at=1.71
meas dc vref_189 find v(vref) at=1.89
let headroom_171 = 1.71 - vreg_171
let line_mv = (vreg_189 - vreg_171) * 1e3
let line_offset_mv = (vreg_189 - vref_189 - vreg_171 + vref_171) * 1e3
print headroom_171 line_mv line_offset_mv

* DRIFT OVER TEMPERATURE
dc temp -40 125 5
let offset = v(vreg) - v(vref)
meas dc vreg_lo min v(vreg)
meas dc vreg_hi max v(vreg)
meas dc offset_lo min offset
meas dc offset_hi max offset
let drift_vreg_mv = (vreg_hi - vreg_lo) * 1e3
let drift_offset_mv = (offset_hi - offset_lo) * 1e3
print drift_vreg_mv drift_offset_mv
.endc
.end
