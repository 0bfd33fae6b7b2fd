v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 1 {name=p3 lab=CKIN}
C {ipin.sym} -300 120 0 1 {name=p4 lab=MODIN}
C {ipin.sym} -300 160 0 1 {name=p5 lab=P}
C {opin.sym} -300 200 0 0 {name=p6 lab=CKOUT}
C {opin.sym} -300 240 0 0 {name=p7 lab=MODOUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=xa}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CKIN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=ta1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {clock device next to xa, so no charge sharing onto xa while CKIN is high} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2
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
spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=ta1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VDD}
T {2 um, three PMOS in series} 320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3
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
spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=ta2}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=mb}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VDD}
T {2 um, three PMOS in series} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M4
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
spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=ta1}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=ta2}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VDD}
T {2 um, three PMOS in series} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5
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
spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=xa}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=ta3}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
T {1 um, two in series} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M6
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
spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=ta3}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=mb}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSS}
T {1 um, two in series} 1360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M7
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
spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=ta3}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=VSS}
T {1 um, two in series} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M8
W=1.5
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
spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l29 lab=ya}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=CKIN}
C {lab_pin.sym} 20 170 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l32 lab=VDD}
T {precharge within a half period at 3.9 GHz} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M9
W=1.5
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
spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l33 lab=ya}
C {lab_pin.sym} 240 200 0 0 {name=l34 lab=xa}
C {lab_pin.sym} 280 230 0 1 {name=l35 lab=ta4}
C {lab_pin.sym} 280 200 0 1 {name=l36 lab=VSS}
T {fast discharge of ya keeps the qb dip small} 320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M10
W=1.5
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
spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l37 lab=ta4}
C {lab_pin.sym} 500 200 0 0 {name=l38 lab=CKIN}
C {lab_pin.sym} 540 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l40 lab=VSS}
T {as M9} 580 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M11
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
spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l41 lab=qb}
C {lab_pin.sym} 760 200 0 0 {name=l42 lab=ya}
C {lab_pin.sym} 800 170 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 800 200 0 1 {name=l44 lab=VDD}
T {qb drives only M2, M5 and the CKOUT inverter} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M12
W=0.7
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
spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l45 lab=qb}
C {lab_pin.sym} 1020 200 0 0 {name=l46 lab=ya}
C {lab_pin.sym} 1060 230 0 1 {name=l47 lab=ta5}
C {lab_pin.sym} 1060 200 0 1 {name=l48 lab=VSS}
T {weak pull-down limits the dip} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M13
W=0.7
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
spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l49 lab=ta5}
C {lab_pin.sym} 1280 200 0 0 {name=l50 lab=CKIN}
C {lab_pin.sym} 1320 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l52 lab=VSS}
T {as M12} 1360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M14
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l53 lab=CKOUT}
C {lab_pin.sym} -20 400 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 20 370 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l56 lab=VDD}
T {drives the next cell clock, 2x PMOS} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M15
W=1.5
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
spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l57 lab=CKOUT}
C {lab_pin.sym} 240 400 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 280 430 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l60 lab=VSS}
T {drives the next cell clock} 320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M16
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
spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l61 lab=pb}
C {lab_pin.sym} 500 400 0 0 {name=l62 lab=P}
C {lab_pin.sym} 540 370 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 540 400 0 1 {name=l64 lab=VDD}
T {P is static, small} 580 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M17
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
spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l65 lab=pb}
C {lab_pin.sym} 760 400 0 0 {name=l66 lab=P}
C {lab_pin.sym} 800 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l68 lab=VSS}
T {P is static, minimum} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M18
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
spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=xb}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=CKIN}
C {lab_pin.sym} 20 570 0 1 {name=l71 lab=tb1}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=VDD}
T {clock device next to xb, as M1} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=M19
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
spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l73 lab=tb1}
C {lab_pin.sym} 240 600 0 0 {name=l74 lab=MODIN}
C {lab_pin.sym} 280 570 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 280 600 0 1 {name=l76 lab=VDD}
T {2 um, two PMOS in series} 320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=M20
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
spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l77 lab=tb1}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=CKOUT}
C {lab_pin.sym} 540 570 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 540 600 0 1 {name=l80 lab=VDD}
T {2 um, two PMOS in series} 580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M21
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
spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l81 lab=xb}
C {lab_pin.sym} 760 600 0 0 {name=l82 lab=MODIN}
C {lab_pin.sym} 800 630 0 1 {name=l83 lab=tb2}
C {lab_pin.sym} 800 600 0 1 {name=l84 lab=VSS}
T {1 um, two in series} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M22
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
spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l85 lab=tb2}
C {lab_pin.sym} 1020 600 0 0 {name=l86 lab=CKOUT}
C {lab_pin.sym} 1060 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l88 lab=VSS}
T {1 um, two in series} 1100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M23
W=1.5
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
spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l89 lab=yb}
C {lab_pin.sym} -20 800 0 0 {name=l90 lab=CKIN}
C {lab_pin.sym} 20 770 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l92 lab=VDD}
T {as M8} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=M24
W=1.5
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
spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l93 lab=yb}
C {lab_pin.sym} 240 800 0 0 {name=l94 lab=xb}
C {lab_pin.sym} 280 830 0 1 {name=l95 lab=tb3}
C {lab_pin.sym} 280 800 0 1 {name=l96 lab=VSS}
T {as M9} 320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=M25
W=1.5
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
spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l97 lab=tb3}
C {lab_pin.sym} 500 800 0 0 {name=l98 lab=CKIN}
C {lab_pin.sym} 540 830 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 540 800 0 1 {name=l100 lab=VSS}
T {as M10} 580 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=M26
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
spiceprefix=X}
C {lab_pin.sym} 800 830 0 1 {name=l101 lab=mb}
C {lab_pin.sym} 760 800 0 0 {name=l102 lab=yb}
C {lab_pin.sym} 800 770 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 800 800 0 1 {name=l104 lab=VDD}
T {as M11} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M27
W=0.7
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
spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l105 lab=mb}
C {lab_pin.sym} 1020 800 0 0 {name=l106 lab=yb}
C {lab_pin.sym} 1060 830 0 1 {name=l107 lab=tb4}
C {lab_pin.sym} 1060 800 0 1 {name=l108 lab=VSS}
T {as M12} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M28
W=0.7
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
spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l109 lab=tb4}
C {lab_pin.sym} 1280 800 0 0 {name=l110 lab=CKIN}
C {lab_pin.sym} 1320 830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1320 800 0 1 {name=l112 lab=VSS}
T {as M13} 1360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M29
W=1.5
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
spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l113 lab=MODOUT}
C {lab_pin.sym} -20 1000 0 0 {name=l114 lab=mb}
C {lab_pin.sym} 20 970 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l116 lab=VDD}
T {drives the faster cell or the FB buffer, 2x PMOS} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=M30
W=0.75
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
spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l117 lab=MODOUT}
C {lab_pin.sym} 240 1000 0 0 {name=l118 lab=mb}
C {lab_pin.sym} 280 1030 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 280 1000 0 1 {name=l120 lab=VSS}
T {drives the faster cell or the FB buffer} 320 1040 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=cw_ckin_30um value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1170 0 1 {name=l121 lab=CKIN}
C {lab_pin.sym} 0 1230 0 1 {name=l122 lab=VSS}
C {capa.sym} 260 1200 0 0 {name=cw_ckout_20um value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 260 1170 0 1 {name=l123 lab=CKOUT}
C {lab_pin.sym} 260 1230 0 1 {name=l124 lab=VSS}
C {capa.sym} 520 1200 0 0 {name=cw_modout_20um value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 520 1170 0 1 {name=l125 lab=MODOUT}
C {lab_pin.sym} 520 1230 0 1 {name=l126 lab=VSS}
C {capa.sym} 780 1200 0 0 {name=cw_mb_10um value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 780 1170 0 1 {name=l127 lab=mb}
C {lab_pin.sym} 780 1230 0 1 {name=l128 lab=VSS}
C {capa.sym} 1040 1200 0 0 {name=cw_pb_10um value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1040 1170 0 1 {name=l129 lab=pb}
C {lab_pin.sym} 1040 1230 0 1 {name=l130 lab=VSS}
