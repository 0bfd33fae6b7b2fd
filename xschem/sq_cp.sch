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
T {PMOS SOURCE AND REFERENCES} 0 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MP0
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
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -560 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -590 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -560 0 1 {name=l4 lab=VDD}
T {diode for the 10 uA bias sink} 60 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=MP2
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
C {lab_pin.sym} 320 -530 0 1 {name=l5 lab=SP2}
C {lab_pin.sym} 280 -560 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 -590 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -560 0 1 {name=l8 lab=VDD}
T {replica of one MP1 unit at the same drain voltage, so up and down track} 360 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -560 0 0 {name=MP2C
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
C {lab_pin.sym} 620 -530 0 1 {name=l9 lab=BN}
C {lab_pin.sym} 580 -560 0 0 {name=l10 lab=VBPC}
C {lab_pin.sym} 620 -590 0 1 {name=l11 lab=SP2}
C {lab_pin.sym} 620 -560 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -560 0 0 {name=MP4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -530 0 1 {name=l13 lab=VBNC}
C {lab_pin.sym} 880 -560 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 920 -590 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 920 -560 0 1 {name=l16 lab=VDD}
T {half unit} 960 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -560 0 0 {name=MP3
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
C {lab_pin.sym} 1220 -530 0 1 {name=l17 lab=VBPC}
C {lab_pin.sym} 1180 -560 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 1220 -590 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 -560 0 1 {name=l20 lab=VDD}
T {weak diode sets 0.2 V across MP1} 1260 -550 0 0 0.2 0.2 {}
T {UP SOURCE, TEN UNITS} 0 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MP1_0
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
C {lab_pin.sym} 20 -410 0 1 {name=l21 lab=SP1}
C {lab_pin.sym} -20 -440 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 20 -470 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 -440 0 1 {name=l24 lab=VDD}
T {unit repeated, since the model's current per finger moves with nf} 60 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=MP1C_0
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
C {lab_pin.sym} 20 -330 0 1 {name=l25 lab=AP}
C {lab_pin.sym} -20 -360 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 20 -390 0 1 {name=l27 lab=SP1}
C {lab_pin.sym} 20 -360 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=MP1_1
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
C {lab_pin.sym} 320 -410 0 1 {name=l29 lab=SP1}
C {lab_pin.sym} 280 -440 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 320 -470 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 320 -440 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -360 0 0 {name=MP1C_1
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
C {lab_pin.sym} 320 -330 0 1 {name=l33 lab=AP}
C {lab_pin.sym} 280 -360 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 320 -390 0 1 {name=l35 lab=SP1}
C {lab_pin.sym} 320 -360 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -440 0 0 {name=MP1_2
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
C {lab_pin.sym} 620 -410 0 1 {name=l37 lab=SP1}
C {lab_pin.sym} 580 -440 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 620 -470 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 620 -440 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -360 0 0 {name=MP1C_2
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
C {lab_pin.sym} 620 -330 0 1 {name=l41 lab=AP}
C {lab_pin.sym} 580 -360 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 620 -390 0 1 {name=l43 lab=SP1}
C {lab_pin.sym} 620 -360 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -440 0 0 {name=MP1_3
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
C {lab_pin.sym} 920 -410 0 1 {name=l45 lab=SP1}
C {lab_pin.sym} 880 -440 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 920 -470 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 920 -440 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -360 0 0 {name=MP1C_3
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
C {lab_pin.sym} 920 -330 0 1 {name=l49 lab=AP}
C {lab_pin.sym} 880 -360 0 0 {name=l50 lab=VBPC}
C {lab_pin.sym} 920 -390 0 1 {name=l51 lab=SP1}
C {lab_pin.sym} 920 -360 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -440 0 0 {name=MP1_4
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
C {lab_pin.sym} 1220 -410 0 1 {name=l53 lab=SP1}
C {lab_pin.sym} 1180 -440 0 0 {name=l54 lab=IB}
C {lab_pin.sym} 1220 -470 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1220 -440 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -360 0 0 {name=MP1C_4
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
C {lab_pin.sym} 1220 -330 0 1 {name=l57 lab=AP}
C {lab_pin.sym} 1180 -360 0 0 {name=l58 lab=VBPC}
C {lab_pin.sym} 1220 -390 0 1 {name=l59 lab=SP1}
C {lab_pin.sym} 1220 -360 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -440 0 0 {name=MP1_5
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
C {lab_pin.sym} 1520 -410 0 1 {name=l61 lab=SP1}
C {lab_pin.sym} 1480 -440 0 0 {name=l62 lab=IB}
C {lab_pin.sym} 1520 -470 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1520 -440 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -360 0 0 {name=MP1C_5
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
C {lab_pin.sym} 1520 -330 0 1 {name=l65 lab=AP}
C {lab_pin.sym} 1480 -360 0 0 {name=l66 lab=VBPC}
C {lab_pin.sym} 1520 -390 0 1 {name=l67 lab=SP1}
C {lab_pin.sym} 1520 -360 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -440 0 0 {name=MP1_6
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
C {lab_pin.sym} 1820 -410 0 1 {name=l69 lab=SP1}
C {lab_pin.sym} 1780 -440 0 0 {name=l70 lab=IB}
C {lab_pin.sym} 1820 -470 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1820 -440 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -360 0 0 {name=MP1C_6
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
C {lab_pin.sym} 1820 -330 0 1 {name=l73 lab=AP}
C {lab_pin.sym} 1780 -360 0 0 {name=l74 lab=VBPC}
C {lab_pin.sym} 1820 -390 0 1 {name=l75 lab=SP1}
C {lab_pin.sym} 1820 -360 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -440 0 0 {name=MP1_7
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
C {lab_pin.sym} 2120 -410 0 1 {name=l77 lab=SP1}
C {lab_pin.sym} 2080 -440 0 0 {name=l78 lab=IB}
C {lab_pin.sym} 2120 -470 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2120 -440 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -360 0 0 {name=MP1C_7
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
C {lab_pin.sym} 2120 -330 0 1 {name=l81 lab=AP}
C {lab_pin.sym} 2080 -360 0 0 {name=l82 lab=VBPC}
C {lab_pin.sym} 2120 -390 0 1 {name=l83 lab=SP1}
C {lab_pin.sym} 2120 -360 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -440 0 0 {name=MP1_8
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
C {lab_pin.sym} 2420 -410 0 1 {name=l85 lab=SP1}
C {lab_pin.sym} 2380 -440 0 0 {name=l86 lab=IB}
C {lab_pin.sym} 2420 -470 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2420 -440 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -360 0 0 {name=MP1C_8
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
C {lab_pin.sym} 2420 -330 0 1 {name=l89 lab=AP}
C {lab_pin.sym} 2380 -360 0 0 {name=l90 lab=VBPC}
C {lab_pin.sym} 2420 -390 0 1 {name=l91 lab=SP1}
C {lab_pin.sym} 2420 -360 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -440 0 0 {name=MP1_9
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
C {lab_pin.sym} 2720 -410 0 1 {name=l93 lab=SP1}
C {lab_pin.sym} 2680 -440 0 0 {name=l94 lab=IB}
C {lab_pin.sym} 2720 -470 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2720 -440 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -360 0 0 {name=MP1C_9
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
C {lab_pin.sym} 2720 -330 0 1 {name=l97 lab=AP}
C {lab_pin.sym} 2680 -360 0 0 {name=l98 lab=VBPC}
C {lab_pin.sym} 2720 -390 0 1 {name=l99 lab=SP1}
C {lab_pin.sym} 2720 -360 0 1 {name=l100 lab=VDD}
T {NMOS SINK AND REFERENCES} 0 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MN1C_0
W=3
L=0.5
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
C {lab_pin.sym} 20 -210 0 1 {name=l101 lab=AN}
C {lab_pin.sym} -20 -180 0 0 {name=l102 lab=VBNC}
C {lab_pin.sym} 20 -150 0 1 {name=l103 lab=SN1}
C {lab_pin.sym} 20 -180 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1_0
W=3
L=0.5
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
C {lab_pin.sym} 20 -130 0 1 {name=l105 lab=SN1}
C {lab_pin.sym} -20 -100 0 0 {name=l106 lab=BN}
C {lab_pin.sym} 20 -70 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l108 lab=VSS}
T {unit repeated like MN0} 60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=MN1C_1
W=3
L=0.5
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
C {lab_pin.sym} 320 -210 0 1 {name=l109 lab=AN}
C {lab_pin.sym} 280 -180 0 0 {name=l110 lab=VBNC}
C {lab_pin.sym} 320 -150 0 1 {name=l111 lab=SN1}
C {lab_pin.sym} 320 -180 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN1_1
W=3
L=0.5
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
C {lab_pin.sym} 320 -130 0 1 {name=l113 lab=SN1}
C {lab_pin.sym} 280 -100 0 0 {name=l114 lab=BN}
C {lab_pin.sym} 320 -70 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MN1C_2
W=3
L=0.5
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
C {lab_pin.sym} 620 -210 0 1 {name=l117 lab=AN}
C {lab_pin.sym} 580 -180 0 0 {name=l118 lab=VBNC}
C {lab_pin.sym} 620 -150 0 1 {name=l119 lab=SN1}
C {lab_pin.sym} 620 -180 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN1_2
W=3
L=0.5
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
C {lab_pin.sym} 620 -130 0 1 {name=l121 lab=SN1}
C {lab_pin.sym} 580 -100 0 0 {name=l122 lab=BN}
C {lab_pin.sym} 620 -70 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=MN1C_3
W=3
L=0.5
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
C {lab_pin.sym} 920 -210 0 1 {name=l125 lab=AN}
C {lab_pin.sym} 880 -180 0 0 {name=l126 lab=VBNC}
C {lab_pin.sym} 920 -150 0 1 {name=l127 lab=SN1}
C {lab_pin.sym} 920 -180 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MN1_3
W=3
L=0.5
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
C {lab_pin.sym} 920 -130 0 1 {name=l129 lab=SN1}
C {lab_pin.sym} 880 -100 0 0 {name=l130 lab=BN}
C {lab_pin.sym} 920 -70 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 920 -100 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -180 0 0 {name=MN1C_4
W=3
L=0.5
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
C {lab_pin.sym} 1220 -210 0 1 {name=l133 lab=AN}
C {lab_pin.sym} 1180 -180 0 0 {name=l134 lab=VBNC}
C {lab_pin.sym} 1220 -150 0 1 {name=l135 lab=SN1}
C {lab_pin.sym} 1220 -180 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MN1_4
W=3
L=0.5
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
C {lab_pin.sym} 1220 -130 0 1 {name=l137 lab=SN1}
C {lab_pin.sym} 1180 -100 0 0 {name=l138 lab=BN}
C {lab_pin.sym} 1220 -70 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -180 0 0 {name=MN1C_5
W=3
L=0.5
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
C {lab_pin.sym} 1520 -210 0 1 {name=l141 lab=AN}
C {lab_pin.sym} 1480 -180 0 0 {name=l142 lab=VBNC}
C {lab_pin.sym} 1520 -150 0 1 {name=l143 lab=SN1}
C {lab_pin.sym} 1520 -180 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MN1_5
W=3
L=0.5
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
C {lab_pin.sym} 1520 -130 0 1 {name=l145 lab=SN1}
C {lab_pin.sym} 1480 -100 0 0 {name=l146 lab=BN}
C {lab_pin.sym} 1520 -70 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1520 -100 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -180 0 0 {name=MN1C_6
W=3
L=0.5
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
C {lab_pin.sym} 1820 -210 0 1 {name=l149 lab=AN}
C {lab_pin.sym} 1780 -180 0 0 {name=l150 lab=VBNC}
C {lab_pin.sym} 1820 -150 0 1 {name=l151 lab=SN1}
C {lab_pin.sym} 1820 -180 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MN1_6
W=3
L=0.5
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
C {lab_pin.sym} 1820 -130 0 1 {name=l153 lab=SN1}
C {lab_pin.sym} 1780 -100 0 0 {name=l154 lab=BN}
C {lab_pin.sym} 1820 -70 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1820 -100 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -180 0 0 {name=MN1C_7
W=3
L=0.5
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
C {lab_pin.sym} 2120 -210 0 1 {name=l157 lab=AN}
C {lab_pin.sym} 2080 -180 0 0 {name=l158 lab=VBNC}
C {lab_pin.sym} 2120 -150 0 1 {name=l159 lab=SN1}
C {lab_pin.sym} 2120 -180 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MN1_7
W=3
L=0.5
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
C {lab_pin.sym} 2120 -130 0 1 {name=l161 lab=SN1}
C {lab_pin.sym} 2080 -100 0 0 {name=l162 lab=BN}
C {lab_pin.sym} 2120 -70 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2120 -100 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -180 0 0 {name=MN1C_8
W=3
L=0.5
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
C {lab_pin.sym} 2420 -210 0 1 {name=l165 lab=AN}
C {lab_pin.sym} 2380 -180 0 0 {name=l166 lab=VBNC}
C {lab_pin.sym} 2420 -150 0 1 {name=l167 lab=SN1}
C {lab_pin.sym} 2420 -180 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MN1_8
W=3
L=0.5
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
C {lab_pin.sym} 2420 -130 0 1 {name=l169 lab=SN1}
C {lab_pin.sym} 2380 -100 0 0 {name=l170 lab=BN}
C {lab_pin.sym} 2420 -70 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2420 -100 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -180 0 0 {name=MN1C_9
W=3
L=0.5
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
C {lab_pin.sym} 2720 -210 0 1 {name=l173 lab=AN}
C {lab_pin.sym} 2680 -180 0 0 {name=l174 lab=VBNC}
C {lab_pin.sym} 2720 -150 0 1 {name=l175 lab=SN1}
C {lab_pin.sym} 2720 -180 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=MN1_9
W=3
L=0.5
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
C {lab_pin.sym} 2720 -130 0 1 {name=l177 lab=SN1}
C {lab_pin.sym} 2680 -100 0 0 {name=l178 lab=BN}
C {lab_pin.sym} 2720 -70 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 2720 -100 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -260 0 0 {name=MN0C
W=3
L=0.5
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
C {lab_pin.sym} 6020 -290 0 1 {name=l181 lab=BN}
C {lab_pin.sym} 5980 -260 0 0 {name=l182 lab=VBNC}
C {lab_pin.sym} 6020 -230 0 1 {name=l183 lab=SN0}
C {lab_pin.sym} 6020 -260 0 1 {name=l184 lab=VSS}
T {low-voltage cascode reference} 6060 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -260 0 0 {name=MN0
W=3
L=0.5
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
C {lab_pin.sym} 6320 -290 0 1 {name=l185 lab=SN0}
C {lab_pin.sym} 6280 -260 0 0 {name=l186 lab=BN}
C {lab_pin.sym} 6320 -230 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 6320 -260 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6600 -260 0 0 {name=MN4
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
C {lab_pin.sym} 6620 -290 0 1 {name=l189 lab=VBNC}
C {lab_pin.sym} 6580 -260 0 0 {name=l190 lab=VBNC}
C {lab_pin.sym} 6620 -230 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 6620 -260 0 1 {name=l192 lab=VSS}
T {weak diode sets 0.15 V across MN1} 6660 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6900 -260 0 0 {name=MN3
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
C {lab_pin.sym} 6920 -290 0 1 {name=l193 lab=VBPC}
C {lab_pin.sym} 6880 -260 0 0 {name=l194 lab=VBNC}
C {lab_pin.sym} 6920 -230 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 6920 -260 0 1 {name=l196 lab=VSS}
T {biased from VBNC, not BN, so the references cannot latch off} 6960 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -640 0 0 {name=CIB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -670 0 1 {name=l197 lab=IB}
C {lab_pin.sym} 2400 -610 0 1 {name=l198 lab=VDD}
T {keeps switching kicks off the mirror gates} 2440 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -640 0 0 {name=CBPC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -670 0 1 {name=l199 lab=VBPC}
C {lab_pin.sym} 2700 -610 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -640 0 0 {name=CBN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -670 0 1 {name=l201 lab=BN}
C {lab_pin.sym} 3000 -610 0 1 {name=l202 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -640 0 0 {name=CBNC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -670 0 1 {name=l203 lab=VBNC}
C {lab_pin.sym} 3300 -610 0 1 {name=l204 lab=VSS}
T {STEERING SWITCHES} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MPSO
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
C {lab_pin.sym} 20 70 0 1 {name=l205 lab=VCTRL}
C {lab_pin.sym} -20 40 0 0 {name=l206 lab=UPBG}
C {lab_pin.sym} 20 10 0 1 {name=l207 lab=AP}
C {lab_pin.sym} 20 40 0 1 {name=l208 lab=VDD}
T {short, 0.12 V drop at VCTRL 1.25 V} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 40 0 0 {name=MPSD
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
C {lab_pin.sym} 320 70 0 1 {name=l209 lab=VX}
C {lab_pin.sym} 280 40 0 0 {name=l210 lab=UPG}
C {lab_pin.sym} 320 10 0 1 {name=l211 lab=AP}
C {lab_pin.sym} 320 40 0 1 {name=l212 lab=VDD}
T {matches MPSO} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MNSO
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
C {lab_pin.sym} 620 10 0 1 {name=l213 lab=VCTRL}
C {lab_pin.sym} 580 40 0 0 {name=l214 lab=DNG}
C {lab_pin.sym} 620 70 0 1 {name=l215 lab=AN}
C {lab_pin.sym} 620 40 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=MNSD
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
C {lab_pin.sym} 920 10 0 1 {name=l217 lab=VX}
C {lab_pin.sym} 880 40 0 0 {name=l218 lab=DNBG}
C {lab_pin.sym} 920 70 0 1 {name=l219 lab=AN}
C {lab_pin.sym} 920 40 0 1 {name=l220 lab=VSS}
T {matches MNSO} 960 50 0 0 0.2 0.2 {}
T {VX FOLLOWER} 0 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP5
W=20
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
C {lab_pin.sym} 20 290 0 1 {name=l221 lab=TAIL}
C {lab_pin.sym} -20 260 0 0 {name=l222 lab=IB}
C {lab_pin.sym} 20 230 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l224 lab=VDD}
T {25 uA tail covers a 2 ns one-sided error} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 260 0 0 {name=MP6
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
C {lab_pin.sym} 320 290 0 1 {name=l225 lab=OM}
C {lab_pin.sym} 280 260 0 0 {name=l226 lab=VCTRL}
C {lab_pin.sym} 320 230 0 1 {name=l227 lab=TAIL}
C {lab_pin.sym} 320 260 0 1 {name=l228 lab=TAIL}
T {LVT and own well to reach 1.25 V input} 360 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 260 0 0 {name=MP7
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
C {lab_pin.sym} 620 290 0 1 {name=l229 lab=VX}
C {lab_pin.sym} 580 260 0 0 {name=l230 lab=VX}
C {lab_pin.sym} 620 230 0 1 {name=l231 lab=TAIL}
C {lab_pin.sym} 620 260 0 1 {name=l232 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MN6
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
C {lab_pin.sym} 920 230 0 1 {name=l233 lab=OM}
C {lab_pin.sym} 880 260 0 0 {name=l234 lab=OM}
C {lab_pin.sym} 920 290 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 920 260 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MN7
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
C {lab_pin.sym} 1220 230 0 1 {name=l237 lab=VX}
C {lab_pin.sym} 1180 260 0 0 {name=l238 lab=OM}
C {lab_pin.sym} 1220 290 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1220 260 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 260 0 0 {name=CVX model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 230 0 1 {name=l241 lab=VX}
C {lab_pin.sym} 1500 290 0 1 {name=l242 lab=VSS}
T {limits VX droop to 60 mV in a 2 ns one-sided pulse} 1540 260 0 0 0.2 0.2 {}
T {HOLD GATING} 0 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MPH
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
C {lab_pin.sym} 20 590 0 1 {name=l243 lab=HOLDB}
C {lab_pin.sym} -20 560 0 0 {name=l244 lab=HOLD}
C {lab_pin.sym} 20 530 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 20 560 0 1 {name=l246 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=MNH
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
C {lab_pin.sym} 320 530 0 1 {name=l247 lab=HOLDB}
C {lab_pin.sym} 280 560 0 0 {name=l248 lab=HOLD}
C {lab_pin.sym} 320 590 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 320 560 0 1 {name=l250 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 560 0 0 {name=MUNRP1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 590 0 1 {name=l251 lab=UPNR}
C {lab_pin.sym} 580 560 0 0 {name=l252 lab=HOLD}
C {lab_pin.sym} 620 530 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 620 560 0 1 {name=l254 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 560 0 0 {name=MUNRP2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 590 0 1 {name=l255 lab=UPG}
C {lab_pin.sym} 880 560 0 0 {name=l256 lab=UPB}
C {lab_pin.sym} 920 530 0 1 {name=l257 lab=UPNR}
C {lab_pin.sym} 920 560 0 1 {name=l258 lab=VDD}
T {wide series pair to match the nand's fall} 960 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MUNRN1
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
C {lab_pin.sym} 1220 530 0 1 {name=l259 lab=UPG}
C {lab_pin.sym} 1180 560 0 0 {name=l260 lab=UPB}
C {lab_pin.sym} 1220 590 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 1220 560 0 1 {name=l262 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 560 0 0 {name=MUNRN2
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
C {lab_pin.sym} 1520 530 0 1 {name=l263 lab=UPG}
C {lab_pin.sym} 1480 560 0 0 {name=l264 lab=HOLD}
C {lab_pin.sym} 1520 590 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 1520 560 0 1 {name=l266 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MUNDP1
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
C {lab_pin.sym} 20 750 0 1 {name=l267 lab=UPBG}
C {lab_pin.sym} -20 720 0 0 {name=l268 lab=UP}
C {lab_pin.sym} 20 690 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 20 720 0 1 {name=l270 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 720 0 0 {name=MUNDP2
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
C {lab_pin.sym} 320 750 0 1 {name=l271 lab=UPBG}
C {lab_pin.sym} 280 720 0 0 {name=l272 lab=HOLDB}
C {lab_pin.sym} 320 690 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 320 720 0 1 {name=l274 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=MUNDN1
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
C {lab_pin.sym} 620 690 0 1 {name=l275 lab=UPBG}
C {lab_pin.sym} 580 720 0 0 {name=l276 lab=UP}
C {lab_pin.sym} 620 750 0 1 {name=l277 lab=UPND}
C {lab_pin.sym} 620 720 0 1 {name=l278 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=MUNDN2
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
C {lab_pin.sym} 920 690 0 1 {name=l279 lab=UPND}
C {lab_pin.sym} 880 720 0 0 {name=l280 lab=HOLDB}
C {lab_pin.sym} 920 750 0 1 {name=l281 lab=VSS}
C {lab_pin.sym} 920 720 0 1 {name=l282 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MDNRP1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 910 0 1 {name=l283 lab=DNNR}
C {lab_pin.sym} -20 880 0 0 {name=l284 lab=HOLD}
C {lab_pin.sym} 20 850 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 20 880 0 1 {name=l286 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 880 0 0 {name=MDNRP2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 910 0 1 {name=l287 lab=DNG}
C {lab_pin.sym} 280 880 0 0 {name=l288 lab=DNB}
C {lab_pin.sym} 320 850 0 1 {name=l289 lab=DNNR}
C {lab_pin.sym} 320 880 0 1 {name=l290 lab=VDD}
T {wide series pair to match the nand's fall} 360 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 880 0 0 {name=MDNRN1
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
C {lab_pin.sym} 620 850 0 1 {name=l291 lab=DNG}
C {lab_pin.sym} 580 880 0 0 {name=l292 lab=DNB}
C {lab_pin.sym} 620 910 0 1 {name=l293 lab=VSS}
C {lab_pin.sym} 620 880 0 1 {name=l294 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=MDNRN2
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
C {lab_pin.sym} 920 850 0 1 {name=l295 lab=DNG}
C {lab_pin.sym} 880 880 0 0 {name=l296 lab=HOLD}
C {lab_pin.sym} 920 910 0 1 {name=l297 lab=VSS}
C {lab_pin.sym} 920 880 0 1 {name=l298 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MDNDP1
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
C {lab_pin.sym} 20 1070 0 1 {name=l299 lab=DNBG}
C {lab_pin.sym} -20 1040 0 0 {name=l300 lab=DN}
C {lab_pin.sym} 20 1010 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l302 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MDNDP2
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
C {lab_pin.sym} 320 1070 0 1 {name=l303 lab=DNBG}
C {lab_pin.sym} 280 1040 0 0 {name=l304 lab=HOLDB}
C {lab_pin.sym} 320 1010 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 320 1040 0 1 {name=l306 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MDNDN1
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
C {lab_pin.sym} 620 1010 0 1 {name=l307 lab=DNBG}
C {lab_pin.sym} 580 1040 0 0 {name=l308 lab=DN}
C {lab_pin.sym} 620 1070 0 1 {name=l309 lab=DNND}
C {lab_pin.sym} 620 1040 0 1 {name=l310 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=MDNDN2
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
C {lab_pin.sym} 920 1010 0 1 {name=l311 lab=DNND}
C {lab_pin.sym} 880 1040 0 0 {name=l312 lab=HOLDB}
C {lab_pin.sym} 920 1070 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 920 1040 0 1 {name=l314 lab=VSS}
T {HOLD SWITCH} 0 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MTN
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
C {lab_pin.sym} 20 1270 0 1 {name=l315 lab=VCTRL}
C {lab_pin.sym} -20 1300 0 0 {name=l316 lab=HOLD}
C {lab_pin.sym} 20 1330 0 1 {name=l317 lab=VMID}
C {lab_pin.sym} 20 1300 0 1 {name=l318 lab=VSS}
T {long to keep the off leakage low} 60 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MTP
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
C {lab_pin.sym} 320 1330 0 1 {name=l319 lab=VCTRL}
C {lab_pin.sym} 280 1300 0 0 {name=l320 lab=HOLDB}
C {lab_pin.sym} 320 1270 0 1 {name=l321 lab=VMID}
C {lab_pin.sym} 320 1300 0 1 {name=l322 lab=VDD}
C {capa.sym} 0 1500 0 0 {name=cw_vctrl_50um
value=5.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1470 0 1 {name=l323 lab=VCTRL}
C {lab_pin.sym} 0 1530 0 1 {name=l324 lab=VSS}
C {capa.sym} 300 1500 0 0 {name=cw_up_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 300 1470 0 1 {name=l325 lab=UP}
C {lab_pin.sym} 300 1530 0 1 {name=l326 lab=VSS}
C {capa.sym} 600 1500 0 0 {name=cw_upb_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 1470 0 1 {name=l327 lab=UPB}
C {lab_pin.sym} 600 1530 0 1 {name=l328 lab=VSS}
C {capa.sym} 900 1500 0 0 {name=cw_dn_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 900 1470 0 1 {name=l329 lab=DN}
C {lab_pin.sym} 900 1530 0 1 {name=l330 lab=VSS}
C {capa.sym} 1200 1500 0 0 {name=cw_dnb_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 1470 0 1 {name=l331 lab=DNB}
C {lab_pin.sym} 1200 1530 0 1 {name=l332 lab=VSS}
C {capa.sym} 1500 1500 0 0 {name=cw_ib_40um
value=4.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1500 1470 0 1 {name=l333 lab=IB}
C {lab_pin.sym} 1500 1530 0 1 {name=l334 lab=VSS}
C {capa.sym} 1800 1500 0 0 {name=cw_hold_40um
value=4.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1800 1470 0 1 {name=l335 lab=HOLD}
C {lab_pin.sym} 1800 1530 0 1 {name=l336 lab=VSS}
C {capa.sym} 2100 1500 0 0 {name=cw_holdb_30um
value=3.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 1470 0 1 {name=l337 lab=HOLDB}
C {lab_pin.sym} 2100 1530 0 1 {name=l338 lab=VSS}
C {capa.sym} 2400 1500 0 0 {name=cw_vmid_40um
value=4.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 1470 0 1 {name=l339 lab=VMID}
C {lab_pin.sym} 2400 1530 0 1 {name=l340 lab=VSS}
C {capa.sym} 2700 1500 0 0 {name=cw_vx_30um
value=3.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2700 1470 0 1 {name=l341 lab=VX}
C {lab_pin.sym} 2700 1530 0 1 {name=l342 lab=VSS}
C {capa.sym} 3000 1500 0 0 {name=cw_bn_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3000 1470 0 1 {name=l343 lab=BN}
C {lab_pin.sym} 3000 1530 0 1 {name=l344 lab=VSS}
C {capa.sym} 3300 1500 0 0 {name=cw_vbpc_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3300 1470 0 1 {name=l345 lab=VBPC}
C {lab_pin.sym} 3300 1530 0 1 {name=l346 lab=VSS}
C {capa.sym} 3600 1500 0 0 {name=cw_vbnc_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3600 1470 0 1 {name=l347 lab=VBNC}
C {lab_pin.sym} 3600 1530 0 1 {name=l348 lab=VSS}
C {capa.sym} 3900 1500 0 0 {name=cw_upg_10um
value=1.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3900 1470 0 1 {name=l349 lab=UPG}
C {lab_pin.sym} 3900 1530 0 1 {name=l350 lab=VSS}
C {capa.sym} 4200 1500 0 0 {name=cw_upbg_10um
value=1.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4200 1470 0 1 {name=l351 lab=UPBG}
C {lab_pin.sym} 4200 1530 0 1 {name=l352 lab=VSS}
C {capa.sym} 4500 1500 0 0 {name=cw_dng_10um
value=1.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4500 1470 0 1 {name=l353 lab=DNG}
C {lab_pin.sym} 4500 1530 0 1 {name=l354 lab=VSS}
C {capa.sym} 4800 1500 0 0 {name=cw_dnbg_10um
value=1.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4800 1470 0 1 {name=l355 lab=DNBG}
C {lab_pin.sym} 4800 1530 0 1 {name=l356 lab=VSS}
