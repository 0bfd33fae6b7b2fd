* sq_bias and sq_ldo at ss_125C_1v71, operating point, line sweep and supply rejection
.include ../../build/corner/ss_125C_1v71.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_bias.spice
.include ../../build/sq_ldo.spice

* SUPPLY AND ENABLE
VDD vdd 0 dc 1.71 ac 1
XEN vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* BLOCKS
XBIAS vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
XLDO vdd 0 en vref ib_ldo vreg sq_ldo

* LOADS
* The ring stands in as 1.7 kOhm in parallel with 200 fF, about 0.8 mA from
* VREG at 1.29 V to 1.38 V.
RRING vreg 0 1.7k
CRING vreg 0 200f
XPCP ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XPVCO ib_vco ib_vco vreg vreg sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1

.control
set num_threads=1
option klu

* OPERATING POINT
op
let i_cp = @m.xpcp.msky130_fd_pr__pfet_01v8[id]
let i_vco = @m.xpvco.msky130_fd_pr__pfet_01v8_lvt[id]
let i_ldo = @m.xldo.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_vdd = -i(vdd)
print v(vref) v(vmid) v(vreg) i_cp i_ldo i_vco i_vdd

* LINE SWEEP
dc VDD 1.71 1.89 0.01
meas dc vreg_171 find v(vreg) at=1.71
meas dc vreg_189 find v(vreg) at=1.89
meas dc vref_171 find v(vref) at=1.71
meas dc vref_189 find v(vref) at=1.89
meas dc vmid_171 find v(vmid) at=1.71
meas dc vmid_189 find v(vmid) at=1.89

* REJECTION
ac dec 20 1k 100Meg
meas ac rej_1k find vdb(vreg) at=1k
meas ac rej_10m find vdb(vreg) at=10Meg
meas ac vref_10m find vdb(vref) at=10Meg
meas ac gate_10m find vdb(xldo.gp) at=10Meg
.endc
.end
