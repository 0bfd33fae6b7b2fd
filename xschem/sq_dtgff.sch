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
C {ipin.sym} -300 200 0 1 {name=p6 lab=D}
C {ipin.sym} -300 240 0 1 {name=p9 lab=DX}
C {opin.sym} -300 280 0 0 {name=p7 lab=QT}
C {opin.sym} -300 320 0 0 {name=p8 lab=QC}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=m1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=D}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {master kept small, it drives only two NAND inputs} 60 40 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=m1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=D}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VDD}
T {as M1, 2x PMOS} 320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M3
W=6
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
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=m2}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=m1}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VDD}
T {6 um, the slave pull-up path sets the duty cycle} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M4
W=6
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
C {lab_pin.sym} 280 230 0 1 {name=l13 lab=m2}
C {lab_pin.sym} 240 200 0 0 {name=l14 lab=RSTB}
C {lab_pin.sym} 280 170 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 280 200 0 1 {name=l16 lab=VDD}
T {RSTB low forces m2 high} 320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M5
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
spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l17 lab=m2}
C {lab_pin.sym} 500 200 0 0 {name=l18 lab=m1}
C {lab_pin.sym} 540 230 0 1 {name=l19 lab=tm1}
C {lab_pin.sym} 540 200 0 1 {name=l20 lab=VSS}
T {3 um, two in series} 580 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M6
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
spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l21 lab=tm1}
C {lab_pin.sym} 760 200 0 0 {name=l22 lab=RSTB}
C {lab_pin.sym} 800 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 800 200 0 1 {name=l24 lab=VSS}
T {3 um, two in series} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M7
W=6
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
C {lab_pin.sym} 20 430 0 1 {name=l25 lab=m2c}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=m1}
C {lab_pin.sym} 20 370 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=VDD}
T {copy of m2 that feeds m3, so that slave kickback on m2 never reaches m3} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=M8
W=6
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
C {lab_pin.sym} 280 430 0 1 {name=l29 lab=m2c}
C {lab_pin.sym} 240 400 0 0 {name=l30 lab=RSTB}
C {lab_pin.sym} 280 370 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 280 400 0 1 {name=l32 lab=VDD}
T {as M4} 320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M9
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
spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l33 lab=m2c}
C {lab_pin.sym} 500 400 0 0 {name=l34 lab=m1}
C {lab_pin.sym} 540 430 0 1 {name=l35 lab=tm2}
C {lab_pin.sym} 540 400 0 1 {name=l36 lab=VSS}
T {as M5} 580 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M10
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
spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l37 lab=tm2}
C {lab_pin.sym} 760 400 0 0 {name=l38 lab=RSTB}
C {lab_pin.sym} 800 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l40 lab=VSS}
T {as M6} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M19
W=6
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
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=m3}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=m2c}
C {lab_pin.sym} 20 570 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=VDD}
T {same NAND as m2 with its second input tied high, so m2 and m3 drive the slave alike} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=M20
W=6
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
C {lab_pin.sym} 280 630 0 1 {name=l45 lab=m3}
C {lab_pin.sym} 240 600 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 280 570 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 280 600 0 1 {name=l48 lab=VDD}
T {matches M4, always off} 320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M21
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
spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l49 lab=m3}
C {lab_pin.sym} 500 600 0 0 {name=l50 lab=m2c}
C {lab_pin.sym} 540 630 0 1 {name=l51 lab=tm3}
C {lab_pin.sym} 540 600 0 1 {name=l52 lab=VSS}
T {as M5} 580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M22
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
spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l53 lab=tm3}
C {lab_pin.sym} 760 600 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 800 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 800 600 0 1 {name=l56 lab=VSS}
T {matches M6, always on} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M11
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
spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l57 lab=s1}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 20 830 0 1 {name=l59 lab=m2}
C {lab_pin.sym} 20 800 0 1 {name=l60 lab=VSS}
T {matched pair with M13, sets the phase spacing} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=M12
W=8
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
C {lab_pin.sym} 280 830 0 1 {name=l61 lab=s1}
C {lab_pin.sym} 240 800 0 0 {name=l62 lab=CKB}
C {lab_pin.sym} 280 770 0 1 {name=l63 lab=m2}
C {lab_pin.sym} 280 800 0 1 {name=l64 lab=VDD}
T {8 um for the s1 rise into the output gates} 320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=M13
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
spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l65 lab=s2}
C {lab_pin.sym} 500 800 0 0 {name=l66 lab=CK}
C {lab_pin.sym} 540 830 0 1 {name=l67 lab=m3}
C {lab_pin.sym} 540 800 0 1 {name=l68 lab=VSS}
T {as M11} 580 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=M14
W=8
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
C {lab_pin.sym} 800 830 0 1 {name=l69 lab=s2}
C {lab_pin.sym} 760 800 0 0 {name=l70 lab=CKB}
C {lab_pin.sym} 800 770 0 1 {name=l71 lab=m3}
C {lab_pin.sym} 800 800 0 1 {name=l72 lab=VDD}
T {as M12} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M15
W=16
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
spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l73 lab=QT}
C {lab_pin.sym} -20 1000 0 0 {name=l74 lab=s1}
C {lab_pin.sym} 20 970 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l76 lab=VDD}
T {16 um for 60 fF of gate and 30 fF of wire} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=M16
W=9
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
spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l77 lab=QT}
C {lab_pin.sym} 240 1000 0 0 {name=l78 lab=s1}
C {lab_pin.sym} 280 1030 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 280 1000 0 1 {name=l80 lab=VSS}
T {9 um, fall delay equal to rise delay} 320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=M17
W=16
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
spiceprefix=X}
C {lab_pin.sym} 540 1030 0 1 {name=l81 lab=QC}
C {lab_pin.sym} 500 1000 0 0 {name=l82 lab=s2}
C {lab_pin.sym} 540 970 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 540 1000 0 1 {name=l84 lab=VDD}
T {as M15} 580 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=M18
W=9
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
spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l85 lab=QC}
C {lab_pin.sym} 760 1000 0 0 {name=l86 lab=s2}
C {lab_pin.sym} 800 1030 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 800 1000 0 1 {name=l88 lab=VSS}
T {as M16} 840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M23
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
C {lab_pin.sym} 20 1170 0 1 {name=lM23t lab=dm}
C {lab_pin.sym} -20 1200 0 0 {name=lM23g lab=CKB}
C {lab_pin.sym} 20 1230 0 1 {name=lM23s lab=DX}
C {lab_pin.sym} 20 1200 0 1 {name=lM23b lab=VSS}
T {dummy input, so the other flip-flop's unused output carries the same load as its D output} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=M24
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
C {lab_pin.sym} 280 1170 0 1 {name=lM24t lab=DX}
C {lab_pin.sym} 240 1200 0 0 {name=lM24g lab=CK}
C {lab_pin.sym} 280 1230 0 1 {name=lM24s lab=dm}
C {lab_pin.sym} 280 1200 0 1 {name=lM24b lab=VDD}
T {as M2} 320 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=M25
W=6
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
C {lab_pin.sym} 540 1170 0 1 {name=lM25t lab=VDD}
C {lab_pin.sym} 500 1200 0 0 {name=lM25g lab=dm}
C {lab_pin.sym} 540 1230 0 1 {name=lM25s lab=dx1}
C {lab_pin.sym} 540 1200 0 1 {name=lM25b lab=VDD}
T {as M3, gate load of m1} 580 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=M26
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
spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=lM26t lab=dx1}
C {lab_pin.sym} 760 1200 0 0 {name=lM26g lab=dm}
C {lab_pin.sym} 800 1230 0 1 {name=lM26s lab=VSS}
C {lab_pin.sym} 800 1200 0 1 {name=lM26b lab=VSS}
T {as M5} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=M27
W=6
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
C {lab_pin.sym} 1060 1170 0 1 {name=lM27t lab=VDD}
C {lab_pin.sym} 1020 1200 0 0 {name=lM27g lab=dm}
C {lab_pin.sym} 1060 1230 0 1 {name=lM27s lab=dx2}
C {lab_pin.sym} 1060 1200 0 1 {name=lM27b lab=VDD}
T {as M7} 1100 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=M28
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
spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=lM28t lab=dx2}
C {lab_pin.sym} 1280 1200 0 0 {name=lM28g lab=dm}
C {lab_pin.sym} 1320 1230 0 1 {name=lM28s lab=VSS}
C {lab_pin.sym} 1320 1200 0 1 {name=lM28b lab=VSS}
T {as M9} 1360 1240 0 0 0.2 0.2 {}
