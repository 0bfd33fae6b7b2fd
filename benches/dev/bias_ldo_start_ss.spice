* sq_bias and sq_ldo at ss_125C_1v71, cold start from a 1 us supply ramp
.include ../../build/corner/ss_125C_1v71.spice
.include ../../build/sc_hd.spice
.include ../../build/sq_bias.spice
.include ../../build/sq_ldo.spice

* SUPPLY AND ENABLE
* Every node starts discharged (uic), and EN follows VDD through a kit buffer.
VDD vdd 0 pwl 0 0 1u {vdd}
XEN vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* BLOCKS
XBIAS vdd 0 en ib_cp ib_ldo ib_vco vref vmid sq_bias
XLDO vdd 0 en vref ib_ldo vreg sq_ldo

* LOADS
* Ring oscillator stood in for by 1.7 kOhm in parallel with 200 fF. VMID carries
* the loop filter's 61 pF from the start, as it does through HOLD during the
* band search.
RRING vreg 0 1.7k
CRING vreg 0 200f
CLF vmid 0 61p
XPCP ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XPVCO ib_vco ib_vco vreg vreg sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1

.control
set num_threads=1
option klu method=trap
save all @m.xpcp.msky130_fd_pr__pfet_01v8[id] @m.xpvco.msky130_fd_pr__pfet_01v8_lvt[id] @m.xldo.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2n 12u uic

* SETTLING
let vreg_end = v(vreg)[length(v(vreg)) - 1]
let vref_end = v(vref)[length(v(vref)) - 1]
let vmid_end = v(vmid)[length(v(vmid)) - 1]
let err_vreg = abs(v(vreg) - vreg_end) / vreg_end
let err_vref = abs(v(vref) - vref_end) / vref_end
let err_vmid = abs(v(vmid) - vmid_end) / vmid_end
meas tran t_vreg when err_vreg=0.01 cross=last
meas tran t_vref when err_vref=0.01 cross=last
meas tran t_vmid when err_vmid=0.01 cross=last
meas tran vreg_max max v(vreg)

* BIAS STATE AT THE END
meas tran i_cp find @m.xpcp.msky130_fd_pr__pfet_01v8[id] at=11.9u
meas tran i_vco find @m.xpvco.msky130_fd_pr__pfet_01v8_lvt[id] at=11.9u
meas tran i_ldo find @m.xldo.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] at=11.9u
print vreg_end vref_end vmid_end
.endc
.end
