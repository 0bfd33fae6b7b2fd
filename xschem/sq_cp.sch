v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p_UP lab=UP}
C {ipin.sym} -400 -480 0 0 {name=p_UPB lab=UPB}
C {ipin.sym} -400 -440 0 0 {name=p_DN lab=DN}
C {ipin.sym} -400 -400 0 0 {name=p_DNB lab=DNB}
C {iopin.sym} -400 -360 0 0 {name=p_IB lab=IB}
C {ipin.sym} -400 -320 0 0 {name=p_HOLD lab=HOLD}
C {iopin.sym} -400 -280 0 0 {name=p_VMID lab=VMID}
C {iopin.sym} -400 -240 0 0 {name=p_VCTRL lab=VCTRL}
T {PMOS REFERENCE AND UP SOURCE} 0 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MP0
W=12.4
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=SP0}
C {lab_pin.sym} -20 -560 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -590 0 1 {name=l3 lab=QP0}
C {lab_pin.sym} 20 -560 0 1 {name=l4 lab=VDD}
T {2 units on the 8.4 uA sink, which halves the pump for the drawn ring's gain} -20 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=MP0S
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -530 0 1 {name=l5 lab=QP0}
C {lab_pin.sym} 280 -560 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 320 -590 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -560 0 1 {name=l8 lab=VDD}
T {always on, copy of MPU1S, gives MP0 the legs' source drop} 280 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -560 0 0 {name=MP0C
W=24
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -530 0 1 {name=l9 lab=IB}
C {lab_pin.sym} 580 -560 0 0 {name=l10 lab=VBPC}
C {lab_pin.sym} 620 -590 0 1 {name=l11 lab=SP0}
C {lab_pin.sym} 620 -560 0 1 {name=l12 lab=VDD}
T {cascode at the legs' density, MP0 sits at their drain voltage} 580 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -560 0 0 {name=MPR
W=37.2
L=0.5
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -530 0 1 {name=l13 lab=SPR}
C {lab_pin.sym} 880 -560 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 920 -590 0 1 {name=l15 lab=QPR}
C {lab_pin.sym} 920 -560 0 1 {name=l16 lab=VDD}
T {6 units, the 25 uA reference branch} 880 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -560 0 0 {name=MPRS
W=24
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -530 0 1 {name=l17 lab=QPR}
C {lab_pin.sym} 1180 -560 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1220 -590 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 -560 0 1 {name=l20 lab=VDD}
T {always on, as MP1S} 1180 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -560 0 0 {name=MPRC
W=80
L=0.5
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -530 0 1 {name=l21 lab=BN}
C {lab_pin.sym} 1480 -560 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 1520 -590 0 1 {name=l23 lab=SPR}
C {lab_pin.sym} 1520 -560 0 1 {name=l24 lab=VDD}
T {UP LEGS, 6 + CODE UNITS} 1800 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -560 0 0 {name=MP1
W=37.2
L=0.5
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -530 0 1 {name=l25 lab=SP1}
C {lab_pin.sym} 1780 -560 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 1820 -590 0 1 {name=l27 lab=QP1}
C {lab_pin.sym} 1820 -560 0 1 {name=l28 lab=VDD}
T {exact copy of MPR, nf too} 1780 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -560 0 0 {name=MP1S
W=24
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -530 0 1 {name=l29 lab=QP1}
C {lab_pin.sym} 2080 -560 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2120 -590 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2120 -560 0 1 {name=l32 lab=VDD}
T {always on, every unit sees the same drop} 2080 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -560 0 0 {name=MPU0
W=6.2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -530 0 1 {name=l33 lab=SP1}
C {lab_pin.sym} 2380 -560 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 2420 -590 0 1 {name=l35 lab=QPU0}
C {lab_pin.sym} 2420 -560 0 1 {name=l36 lab=VDD}
T {1 unit} 2380 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -560 0 0 {name=MPU0S
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 -530 0 1 {name=l37 lab=QPU0}
C {lab_pin.sym} 2680 -560 0 0 {name=l38 lab=PC0B}
C {lab_pin.sym} 2720 -590 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 2720 -560 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -560 0 0 {name=MPU1
W=12.4
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 -530 0 1 {name=l41 lab=SP1}
C {lab_pin.sym} 2980 -560 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 3020 -590 0 1 {name=l43 lab=QPU1}
C {lab_pin.sym} 3020 -560 0 1 {name=l44 lab=VDD}
T {2 units} 2980 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -560 0 0 {name=MPU1S
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3320 -530 0 1 {name=l45 lab=QPU1}
C {lab_pin.sym} 3280 -560 0 0 {name=l46 lab=PC1B}
C {lab_pin.sym} 3320 -590 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 3320 -560 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -560 0 0 {name=MP1C
W=80
L=0.5
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 -530 0 1 {name=l49 lab=AP}
C {lab_pin.sym} 3580 -560 0 0 {name=l50 lab=VBPC}
C {lab_pin.sym} 3620 -590 0 1 {name=l51 lab=SP1}
C {lab_pin.sym} 3620 -560 0 1 {name=l52 lab=VDD}
T {copy of MPRC, holds SP1 at SPR} 3580 -510 0 0 0.2 0.2 {}
T {NMOS REFERENCE AND DOWN SINK} 0 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=MN0C
W=30
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -290 0 1 {name=l53 lab=BN}
C {lab_pin.sym} -20 -260 0 0 {name=l54 lab=VBNC}
C {lab_pin.sym} 20 -230 0 1 {name=l55 lab=SN0}
C {lab_pin.sym} 20 -260 0 1 {name=l56 lab=VSS}
T {low-voltage cascode reference} -20 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=MN0
W=36
L=0.5
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 1 {name=l57 lab=QN0}
C {lab_pin.sym} 280 -260 0 0 {name=l58 lab=BN}
C {lab_pin.sym} 320 -290 0 1 {name=l59 lab=SN0}
C {lab_pin.sym} 320 -260 0 1 {name=l60 lab=VSS}
T {takes the 25 uA of MPR} 280 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=MN0S
W=12
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 580 -260 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 620 -290 0 1 {name=l63 lab=QN0}
C {lab_pin.sym} 620 -260 0 1 {name=l64 lab=VSS}
T {always on, as MN1S} 580 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=MN1C
W=30
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -290 0 1 {name=l65 lab=AN}
C {lab_pin.sym} 880 -260 0 0 {name=l66 lab=VBNC}
C {lab_pin.sym} 920 -230 0 1 {name=l67 lab=SN1}
C {lab_pin.sym} 920 -260 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -260 0 0 {name=MN1
W=36
L=0.5
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 1 {name=l69 lab=QN1}
C {lab_pin.sym} 1180 -260 0 0 {name=l70 lab=BN}
C {lab_pin.sym} 1220 -290 0 1 {name=l71 lab=SN1}
C {lab_pin.sym} 1220 -260 0 1 {name=l72 lab=VSS}
T {exact copy of MN0, the model's current per finger moves with nf} 1180 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -260 0 0 {name=MN1S
W=12
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -230 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1480 -260 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1520 -290 0 1 {name=l75 lab=QN1}
C {lab_pin.sym} 1520 -260 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -260 0 0 {name=MND0
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -230 0 1 {name=l77 lab=QND0}
C {lab_pin.sym} 1780 -260 0 0 {name=l78 lab=BN}
C {lab_pin.sym} 1820 -290 0 1 {name=l79 lab=SN1}
C {lab_pin.sym} 1820 -260 0 1 {name=l80 lab=VSS}
T {1 unit} 1780 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -260 0 0 {name=MND0S
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -230 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2080 -260 0 0 {name=l82 lab=PC0}
C {lab_pin.sym} 2120 -290 0 1 {name=l83 lab=QND0}
C {lab_pin.sym} 2120 -260 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -260 0 0 {name=MND1
W=12
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -230 0 1 {name=l85 lab=QND1}
C {lab_pin.sym} 2380 -260 0 0 {name=l86 lab=BN}
C {lab_pin.sym} 2420 -290 0 1 {name=l87 lab=SN1}
C {lab_pin.sym} 2420 -260 0 1 {name=l88 lab=VSS}
T {2 units} 2380 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -260 0 0 {name=MND1S
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 -230 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2680 -260 0 0 {name=l90 lab=PC1}
C {lab_pin.sym} 2720 -290 0 1 {name=l91 lab=QND1}
C {lab_pin.sym} 2720 -260 0 1 {name=l92 lab=VSS}
T {CASCODE BIAS} 0 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP4
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l93 lab=VBNC}
C {lab_pin.sym} -20 -60 0 0 {name=l94 lab=IB}
C {lab_pin.sym} 20 -90 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l96 lab=VDD}
T {about 6 uA, widened with MP0 so the cascode bias keeps its current} -20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MN4
W=0.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -90 0 1 {name=l97 lab=VBNC}
C {lab_pin.sym} 280 -60 0 0 {name=l98 lab=VBNC}
C {lab_pin.sym} 320 -30 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 320 -60 0 1 {name=l100 lab=VSS}
T {weak diode sets 0.15 V across MN1} 280 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MN3
W=0.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -90 0 1 {name=l101 lab=VBPC}
C {lab_pin.sym} 580 -60 0 0 {name=l102 lab=VBNC}
C {lab_pin.sym} 620 -30 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 620 -60 0 1 {name=l104 lab=VSS}
T {biased from VBNC, not BN, so the references cannot latch off} 580 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MP3
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l105 lab=VBPC}
C {lab_pin.sym} 880 -60 0 0 {name=l106 lab=VBPC}
C {lab_pin.sym} 920 -90 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 920 -60 0 1 {name=l108 lab=VDD}
T {weak diode sets 0.2 V across MP1} 880 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -560 0 0 {name=CIB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -590 0 1 {name=l109 lab=IB}
C {lab_pin.sym} 4000 -530 0 1 {name=l110 lab=VDD}
T {keeps switching kicks off the mirror gates} 4040 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 -560 0 0 {name=CBPC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 4300 -590 0 1 {name=l111 lab=VBPC}
C {lab_pin.sym} 4300 -530 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 -560 0 0 {name=CBN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 -590 0 1 {name=l113 lab=BN}
C {lab_pin.sym} 4600 -530 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 -560 0 0 {name=CBNC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 4900 -590 0 1 {name=l115 lab=VBNC}
C {lab_pin.sym} 4900 -530 0 1 {name=l116 lab=VSS}
T {STEERING SWITCHES} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=MPSO
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 1 {name=l117 lab=VCTRL}
C {lab_pin.sym} -20 180 0 0 {name=l118 lab=UPBG}
C {lab_pin.sym} 20 150 0 1 {name=l119 lab=AP}
C {lab_pin.sym} 20 180 0 1 {name=l120 lab=VDD}
T {short, 0.12 V drop at VCTRL 1.25 V} -20 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 180 0 0 {name=MPSD
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 210 0 1 {name=l121 lab=VX}
C {lab_pin.sym} 280 180 0 0 {name=l122 lab=UPG}
C {lab_pin.sym} 320 150 0 1 {name=l123 lab=AP}
C {lab_pin.sym} 320 180 0 1 {name=l124 lab=VDD}
T {matches MPSO} 280 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=MNSO
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 150 0 1 {name=l125 lab=VCTRL}
C {lab_pin.sym} 580 180 0 0 {name=l126 lab=DNG}
C {lab_pin.sym} 620 210 0 1 {name=l127 lab=AN}
C {lab_pin.sym} 620 180 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 180 0 0 {name=MNSD
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 150 0 1 {name=l129 lab=VX}
C {lab_pin.sym} 880 180 0 0 {name=l130 lab=DNBG}
C {lab_pin.sym} 920 210 0 1 {name=l131 lab=AN}
C {lab_pin.sym} 920 180 0 1 {name=l132 lab=VSS}
T {matches MNSO} 880 230 0 0 0.2 0.2 {}
T {SWITCH DRIVERS} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 380 0 0 {name=MIUPBGP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 1 {name=l133 lab=UPBG}
C {lab_pin.sym} -20 380 0 0 {name=l134 lab=UP}
C {lab_pin.sym} 20 350 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 20 380 0 1 {name=l136 lab=VDD}
T {local drivers keep the pins' load small} -20 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=MIUPBGN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 350 0 1 {name=l137 lab=UPBG}
C {lab_pin.sym} 280 380 0 0 {name=l138 lab=UP}
C {lab_pin.sym} 320 410 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 320 380 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 380 0 0 {name=MIUPGP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 410 0 1 {name=l141 lab=UPG}
C {lab_pin.sym} 580 380 0 0 {name=l142 lab=UPB}
C {lab_pin.sym} 620 350 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 620 380 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 380 0 0 {name=MIUPGN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 350 0 1 {name=l145 lab=UPG}
C {lab_pin.sym} 880 380 0 0 {name=l146 lab=UPB}
C {lab_pin.sym} 920 410 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 920 380 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 380 0 0 {name=MIDNGP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 410 0 1 {name=l149 lab=DNG}
C {lab_pin.sym} 1180 380 0 0 {name=l150 lab=DNB}
C {lab_pin.sym} 1220 350 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 1220 380 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 380 0 0 {name=MIDNGN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 350 0 1 {name=l153 lab=DNG}
C {lab_pin.sym} 1480 380 0 0 {name=l154 lab=DNB}
C {lab_pin.sym} 1520 410 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1520 380 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 380 0 0 {name=MIDNBGP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 410 0 1 {name=l157 lab=DNBG}
C {lab_pin.sym} 1780 380 0 0 {name=l158 lab=DN}
C {lab_pin.sym} 1820 350 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1820 380 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 380 0 0 {name=MIDNBGN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 350 0 1 {name=l161 lab=DNBG}
C {lab_pin.sym} 2080 380 0 0 {name=l162 lab=DN}
C {lab_pin.sym} 2120 410 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2120 380 0 1 {name=l164 lab=VSS}
T {VX FOLLOWER} 0 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP5
W=40
L=0.5
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l165 lab=TAIL}
C {lab_pin.sym} -20 600 0 0 {name=l166 lab=IB}
C {lab_pin.sym} 20 570 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l168 lab=VDD}
T {30 uA tail at tt and 27 C covers a 2 ns one-sided error; widened with MP0} -20 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MP6
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 630 0 1 {name=l169 lab=OM}
C {lab_pin.sym} 280 600 0 0 {name=l170 lab=VCTRL}
C {lab_pin.sym} 320 570 0 1 {name=l171 lab=TAIL}
C {lab_pin.sym} 320 600 0 1 {name=l172 lab=TAIL}
T {LVT and own well to reach 1.25 V input} 280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MP7
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 1 {name=l173 lab=VX}
C {lab_pin.sym} 580 600 0 0 {name=l174 lab=VX}
C {lab_pin.sym} 620 570 0 1 {name=l175 lab=TAIL}
C {lab_pin.sym} 620 600 0 1 {name=l176 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MN6
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 570 0 1 {name=l177 lab=OM}
C {lab_pin.sym} 880 600 0 0 {name=l178 lab=OM}
C {lab_pin.sym} 920 630 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN7
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 1 {name=l181 lab=VX}
C {lab_pin.sym} 1180 600 0 0 {name=l182 lab=OM}
C {lab_pin.sym} 1220 630 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=CVX model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l185 lab=VX}
C {lab_pin.sym} 1500 630 0 1 {name=l186 lab=VSS}
T {limits VX droop to 60 mV in a 2 ns one-sided pulse} 1540 600 0 0 0.2 0.2 {}
T {HOLD} 0 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPH
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 930 0 1 {name=l187 lab=HOLDB}
C {lab_pin.sym} -20 900 0 0 {name=l188 lab=HOLD}
C {lab_pin.sym} 20 870 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l190 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MNH
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 870 0 1 {name=l191 lab=HOLDB}
C {lab_pin.sym} 280 900 0 0 {name=l192 lab=HOLD}
C {lab_pin.sym} 320 930 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 320 900 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MPK
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 930 0 1 {name=l195 lab=VBPC}
C {lab_pin.sym} 580 900 0 0 {name=l196 lab=HOLDB}
C {lab_pin.sym} 620 870 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 620 900 0 1 {name=l198 lab=VDD}
T {cascode gates to the rails turn both currents off} 580 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MNK
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 870 0 1 {name=l199 lab=VBNC}
C {lab_pin.sym} 880 900 0 0 {name=l200 lab=HOLD}
C {lab_pin.sym} 920 930 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 920 900 0 1 {name=l202 lab=VSS}
T {also sinks the 7 uA of MP4} 880 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MTN
W=4
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 870 0 1 {name=l203 lab=VCTRL}
C {lab_pin.sym} 1180 900 0 0 {name=l204 lab=HOLD}
C {lab_pin.sym} 1220 930 0 1 {name=l205 lab=VMID}
C {lab_pin.sym} 1220 900 0 1 {name=l206 lab=VSS}
T {long to keep the off leakage low} 1180 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=MTP
W=4
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 930 0 1 {name=l207 lab=VCTRL}
C {lab_pin.sym} 1480 900 0 0 {name=l208 lab=HOLDB}
C {lab_pin.sym} 1520 870 0 1 {name=l209 lab=VMID}
C {lab_pin.sym} 1520 900 0 1 {name=l210 lab=VDD}
C {capa.sym} 0 1100 0 0 {name=cw_vctrl_50um
value=5.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1070 0 1 {name=l211 lab=VCTRL}
C {lab_pin.sym} 0 1130 0 1 {name=l212 lab=VSS}
C {capa.sym} 300 1100 0 0 {name=cw_up_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 300 1070 0 1 {name=l213 lab=UP}
C {lab_pin.sym} 300 1130 0 1 {name=l214 lab=VSS}
C {capa.sym} 600 1100 0 0 {name=cw_upb_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 1070 0 1 {name=l215 lab=UPB}
C {lab_pin.sym} 600 1130 0 1 {name=l216 lab=VSS}
C {capa.sym} 900 1100 0 0 {name=cw_dn_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 900 1070 0 1 {name=l217 lab=DN}
C {lab_pin.sym} 900 1130 0 1 {name=l218 lab=VSS}
C {capa.sym} 1200 1100 0 0 {name=cw_dnb_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 1070 0 1 {name=l219 lab=DNB}
C {lab_pin.sym} 1200 1130 0 1 {name=l220 lab=VSS}
C {capa.sym} 1500 1100 0 0 {name=cw_ib_40um
value=4.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1500 1070 0 1 {name=l221 lab=IB}
C {lab_pin.sym} 1500 1130 0 1 {name=l222 lab=VSS}
C {capa.sym} 1800 1100 0 0 {name=cw_hold_40um
value=4.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1800 1070 0 1 {name=l223 lab=HOLD}
C {lab_pin.sym} 1800 1130 0 1 {name=l224 lab=VSS}
C {capa.sym} 2100 1100 0 0 {name=cw_holdb_30um
value=3.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 1070 0 1 {name=l225 lab=HOLDB}
C {lab_pin.sym} 2100 1130 0 1 {name=l226 lab=VSS}
C {capa.sym} 2400 1100 0 0 {name=cw_vmid_40um
value=4.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 1070 0 1 {name=l227 lab=VMID}
C {lab_pin.sym} 2400 1130 0 1 {name=l228 lab=VSS}
C {capa.sym} 2700 1100 0 0 {name=cw_vx_30um
value=3.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2700 1070 0 1 {name=l229 lab=VX}
C {lab_pin.sym} 2700 1130 0 1 {name=l230 lab=VSS}
C {capa.sym} 3000 1100 0 0 {name=cw_bn_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3000 1070 0 1 {name=l231 lab=BN}
C {lab_pin.sym} 3000 1130 0 1 {name=l232 lab=VSS}
C {capa.sym} 3300 1100 0 0 {name=cw_vbpc_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3300 1070 0 1 {name=l233 lab=VBPC}
C {lab_pin.sym} 3300 1130 0 1 {name=l234 lab=VSS}
C {capa.sym} 3600 1100 0 0 {name=cw_vbnc_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3600 1070 0 1 {name=l235 lab=VBNC}
C {lab_pin.sym} 3600 1130 0 1 {name=l236 lab=VSS}
C {capa.sym} 3900 1100 0 0 {name=cw_upg_10um
value=1.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3900 1070 0 1 {name=l237 lab=UPG}
C {lab_pin.sym} 3900 1130 0 1 {name=l238 lab=VSS}
C {capa.sym} 4200 1100 0 0 {name=cw_upbg_10um
value=1.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4200 1070 0 1 {name=l239 lab=UPBG}
C {lab_pin.sym} 4200 1130 0 1 {name=l240 lab=VSS}
C {capa.sym} 4500 1100 0 0 {name=cw_dng_10um
value=1.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4500 1070 0 1 {name=l241 lab=DNG}
C {lab_pin.sym} 4500 1130 0 1 {name=l242 lab=VSS}
C {capa.sym} 4800 1100 0 0 {name=cw_dnbg_10um
value=1.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4800 1070 0 1 {name=l243 lab=DNBG}
C {lab_pin.sym} 4800 1130 0 1 {name=l244 lab=VSS}
T {CODE INVERTERS} 1200 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MIPC0P
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l245 lab=PC0B}
C {lab_pin.sym} 1180 -60 0 0 {name=l246 lab=PC0}
C {lab_pin.sym} 1220 -90 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 1220 -60 0 1 {name=l248 lab=VDD}
T {gate drive for the PMOS leg switches} 1180 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -60 0 0 {name=MIPC0N
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 1480 -60 0 0 {name=l250 lab=PC0}
C {lab_pin.sym} 1520 -90 0 1 {name=l251 lab=PC0B}
C {lab_pin.sym} 1520 -60 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -60 0 0 {name=MIPC1P
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l253 lab=PC1B}
C {lab_pin.sym} 1780 -60 0 0 {name=l254 lab=PC1}
C {lab_pin.sym} 1820 -90 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 1820 -60 0 1 {name=l256 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -60 0 0 {name=MIPC1N
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 2080 -60 0 0 {name=l258 lab=PC1}
C {lab_pin.sym} 2120 -90 0 1 {name=l259 lab=PC1B}
C {lab_pin.sym} 2120 -60 0 1 {name=l260 lab=VSS}
C {capa.sym} 5100 1100 0 0 {name=cw_pc1_40um
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5100 1070 0 1 {name=l261 lab=PC1}
C {lab_pin.sym} 5100 1130 0 1 {name=l262 lab=VSS}
C {capa.sym} 5400 1100 0 0 {name=cw_pc0_40um
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5400 1070 0 1 {name=l263 lab=PC0}
C {lab_pin.sym} 5400 1130 0 1 {name=l264 lab=VSS}
C {capa.sym} 5700 1100 0 0 {name=cw_pc1b_20um
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5700 1070 0 1 {name=l265 lab=PC1B}
C {lab_pin.sym} 5700 1130 0 1 {name=l266 lab=VSS}
C {capa.sym} 6000 1100 0 0 {name=cw_pc0b_20um
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 6000 1070 0 1 {name=l267 lab=PC0B}
C {lab_pin.sym} 6000 1130 0 1 {name=l268 lab=VSS}
C {ipin.sym} -400 -200 0 0 {name=p_PC1 lab=PC1}
C {ipin.sym} -400 -160 0 0 {name=p_PC0 lab=PC0}
