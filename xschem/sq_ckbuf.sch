v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 1 {name=p2 lab=VREG}
C {iopin.sym} -400 -520 0 1 {name=p3 lab=VSS}
C {ipin.sym} -400 -480 0 1 {name=p4 lab=OSC}
C {opin.sym} -400 -440 0 1 {name=p5 lab=CK}
C {opin.sym} -400 -400 0 1 {name=p6 lab=CKB}
C {opin.sym} -400 -360 0 1 {name=p7 lab=CKFB}
T {SELF-BIASED LEVEL SHIFT} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=CC model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l8 lab=OSC}
C {lab_pin.sym} 0 -570 0 1 {name=l9 lab=NI}
T {60 fF, 6x the input gate} 25 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -600 0 0 {name=RF
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -630 0 1 {name=l10 lab=NI}
C {lab_pin.sym} 200 -570 0 1 {name=l11 lab=A}
C {lab_pin.sym} 180 -600 0 0 {name=l12 lab=VSS}
T {55k, 4 ns bias time constant} 225 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -650 0 0 {name=MP0
W=5.1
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
C {lab_pin.sym} 420 -680 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -650 0 0 {name=l14 lab=NI}
C {lab_pin.sym} 420 -620 0 1 {name=l15 lab=A}
C {lab_pin.sym} 420 -650 0 1 {name=l16 lab=VDD}
T {input sits at its own trip point} 445 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MN0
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
C {lab_pin.sym} 420 -530 0 1 {name=l17 lab=A}
C {lab_pin.sym} 380 -500 0 0 {name=l18 lab=NI}
C {lab_pin.sym} 420 -470 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -500 0 1 {name=l20 lab=VSS}
T {COMPLEMENT SPLIT} 0 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP1
W=10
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
C {lab_pin.sym} 20 -180 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l22 lab=A}
C {lab_pin.sym} 20 -120 0 1 {name=l23 lab=P1}
C {lab_pin.sym} 20 -150 0 1 {name=l24 lab=VDD}
T {inverting branch, sized so its edges meet the gate path within 10 ps} 45 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
W=2.6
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
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=P1}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MPT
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
spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l29 lab=A}
C {lab_pin.sym} 280 -150 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 320 -120 0 1 {name=l31 lab=N1}
C {lab_pin.sym} 320 -150 0 1 {name=l32 lab=VDD}
T {always-on gate, delay of one inverter} 345 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNT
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
spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l33 lab=N1}
C {lab_pin.sym} 280 0 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l35 lab=A}
C {lab_pin.sym} 320 0 0 1 {name=l36 lab=VSS}
T {CLOCK DRIVERS} 0 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MPD1
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l54 lab=N1}
C {lab_pin.sym} 20 280 0 1 {name=l55 lab=CK}
C {lab_pin.sym} 20 250 0 1 {name=l56 lab=VDD}
T {15 fF of DTG gates and wire} 45 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MND1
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
spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l57 lab=CK}
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=N1}
C {lab_pin.sym} 20 430 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l60 lab=VSS}
T {P/N 3 for equal edges} 45 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MPD2
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 280 250 0 0 {name=l62 lab=P1}
C {lab_pin.sym} 320 280 0 1 {name=l63 lab=CKB}
C {lab_pin.sym} 320 250 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MND2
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
spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l65 lab=CKB}
C {lab_pin.sym} 280 400 0 0 {name=l66 lab=P1}
C {lab_pin.sym} 320 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MPF1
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
C {lab_pin.sym} 620 220 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 580 250 0 0 {name=l70 lab=A}
C {lab_pin.sym} 620 280 0 1 {name=l71 lab=F1}
C {lab_pin.sym} 620 250 0 1 {name=l72 lab=VDD}
T {divider clock, own branch} 645 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNF1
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
C {lab_pin.sym} 620 370 0 1 {name=l73 lab=F1}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=A}
C {lab_pin.sym} 620 430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MPF2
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
spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 880 250 0 0 {name=l78 lab=F1}
C {lab_pin.sym} 920 280 0 1 {name=l79 lab=CKFB}
C {lab_pin.sym} 920 250 0 1 {name=l80 lab=VDD}
T {10 fF 2/3 cell input} 945 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNF2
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
spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l81 lab=CKFB}
C {lab_pin.sym} 880 400 0 0 {name=l82 lab=F1}
C {lab_pin.sym} 920 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l84 lab=VSS}
C {capa.sym} 0 600 0 0 {name=cw_ck_50um value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 1 {name=l85 lab=CK}
C {lab_pin.sym} 0 630 0 1 {name=l86 lab=VSS}
C {capa.sym} 100 600 0 0 {name=cw_ckb_50um value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 100 570 0 1 {name=l87 lab=CKB}
C {lab_pin.sym} 100 630 0 1 {name=l88 lab=VSS}
C {capa.sym} 200 600 0 0 {name=cw_ckfb_100um value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 570 0 1 {name=l89 lab=CKFB}
C {lab_pin.sym} 200 630 0 1 {name=l90 lab=VSS}
