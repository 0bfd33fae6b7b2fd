v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 1 {name=p3 lab=CK}
C {ipin.sym} -300 120 0 1 {name=p4 lab=CKB}
C {ipin.sym} -300 160 0 1 {name=p5 lab=RSTB}
C {opin.sym} -300 200 0 0 {name=p6 lab=I}
C {opin.sym} -300 240 0 0 {name=p7 lab=Q}
C {opin.sym} -300 280 0 0 {name=p8 lab=IB}
C {opin.sym} -300 320 0 0 {name=p9 lab=QB}
T {Clock buffers stay outside, so their mismatch is common to all phases, and the slave and output inverter set the spacing} -300 -120 0 0 0.2 0.2 {}
T {Dutta et al., Flip-Flops for Accurate Multiphase Clocking: Transmission Gate Versus Current Mode Logic, sections II and II-A} -300 -95 0 0 0.2 0.2 {}
T {Gao et al., Advantages of Shift Registers Over DLLs for Flexible Low Jitter Multiphase Clock Generation, sections III and IV} -300 -70 0 0 0.2 0.2 {}
C {sq_dtgff.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -70 0 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -70 20 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -70 40 0 0 {name=l3 lab=CK}
C {lab_pin.sym} -70 60 0 0 {name=l4 lab=CKB}
C {lab_pin.sym} -70 80 0 0 {name=l5 lab=RSTB}
C {lab_pin.sym} -70 100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} -70 120 0 0 {name=l27 lab=Q}
C {lab_pin.sym} 70 140 0 1 {name=l7 lab=I}
C {lab_pin.sym} 70 160 0 1 {name=l8 lab=IB}
C {sq_dtgff.sym} 0 200 0 0 {name=x2}
C {lab_pin.sym} -70 200 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -70 220 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -70 240 0 0 {name=l11 lab=CK}
C {lab_pin.sym} -70 260 0 0 {name=l12 lab=CKB}
C {lab_pin.sym} -70 280 0 0 {name=l13 lab=RSTB}
C {lab_pin.sym} -70 300 0 0 {name=l14 lab=I}
C {lab_pin.sym} -70 320 0 0 {name=l28 lab=IB}
C {lab_pin.sym} 70 340 0 1 {name=l15 lab=Q}
C {lab_pin.sym} 70 360 0 1 {name=l16 lab=QB}
