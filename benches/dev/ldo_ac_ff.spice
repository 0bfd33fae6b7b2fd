* sq_ldo with sq_bias, rejection from VDD at 10 MHz and loop phase margin at ff_n40C_1v89
.include ../../build/corner/ff_n40C_1v89.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_bias.spice
.include ../../build/sq_ldo.spice

* SUPPLY AND ENABLE
VDD vdd 0 dc {vdd} ac 1
XEN vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* BLOCKS
* VPROBE carries no DC. With AC on it, VREG over the filtered VREF inside the
* cell (vreff) is the follower's closed-loop gain H, and the loop gain is
* H / (1 - H). The input filter's own pole is not part of the loop.
XBIAS vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
VPROBE vref_ldo vref dc 0 ac 0
XLDO vdd 0 en vref_ldo ib_ldo vreg sq_ldo

* LOADS
* The ring stands in as 1.6 kOhm and 200 fF (0.8 mA from 1.3 V), with 2.6 kOhm
* and 870 Ohm for the 0.5 and 1.5 mA ends.
.param rring=1.6k
RRING vreg 0 {rring}
CRING vreg 0 200f
XPCP ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XPVCO ib_vco ib_vco vreg vreg sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1

.control
set num_threads=1
option klu

foreach rload 2.6k 1.6k 870
  alter rring = $rload
  echo "load = $rload"

* REJECTION
  alter vdd ac = 1
  alter vprobe ac = 0
  ac dec 20 1k 100Meg
  meas ac rej_1k find vdb(vreg) at=1k
  meas ac rej_10m find vdb(vreg) at=10Meg
  let gate_error = vdb(vdd,xldo.gp)
  meas ac gate_error_10m find gate_error at=10Meg

* LOOP GAIN AND PHASE MARGIN
  alter vdd ac = 0
  alter vprobe ac = 1
  ac dec 20 1k 1G
  let follow = v(vreg) / v(xldo.vreff)
  let loop = follow / (1 - follow)
  let loop_db = db(loop)
  let loop_phase = 180 / PI * cph(loop)
  meas ac f_unity when loop_db=0
  meas ac phase_unity find loop_phase when loop_db=0
  let phase_margin = 180 + phase_unity
  print phase_margin
end
.endc
.end
