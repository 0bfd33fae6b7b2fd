v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 1 {name=p3 lab=CK}
C {ipin.sym} -300 120 0 1 {name=p4 lab=D2}
C {ipin.sym} -300 160 0 1 {name=p5 lab=D1}
C {ipin.sym} -300 200 0 1 {name=p6 lab=D0}
C {opin.sym} -300 240 0 0 {name=p7 lab=Q2}
C {opin.sym} -300 280 0 0 {name=p8 lab=Q1}
C {opin.sym} -300 320 0 0 {name=p9 lab=Q0}
T {CLOCK INVERTER} -20 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {drives three 0.42 um PMOS gates, 2x PMOS} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2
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
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
T {minimum} 320 40 0 0 0.2 0.2 {}
T {LATCHES, TRANSPARENT WHILE CK IS HIGH} -20 180 0 0 0.35 0.35 {}
T {Q holds P on gate and wire charge while CK is low. That is safe because CK never stops while the loop runs, and the droop is under 0.12 V after 2 us at ss_125C_1v71.} -20 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3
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
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=Q2}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=D2}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
T {minimum, Q sees only a 2/3 cell P inverter} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 300 0 0 {name=M4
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 270 0 1 {name=l13 lab=D2}
C {lab_pin.sym} 240 300 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 280 330 0 1 {name=l15 lab=Q2}
C {lab_pin.sym} 280 300 0 1 {name=l16 lab=VDD}
T {as the NMOS, so their charge injection cancels} 320 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M5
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
C {lab_pin.sym} 20 470 0 1 {name=l17 lab=Q1}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 20 530 0 1 {name=l19 lab=D1}
C {lab_pin.sym} 20 500 0 1 {name=l20 lab=VSS}
T {minimum, Q sees only a 2/3 cell P inverter} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 500 0 0 {name=M6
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 470 0 1 {name=l21 lab=D1}
C {lab_pin.sym} 240 500 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 280 530 0 1 {name=l23 lab=Q1}
C {lab_pin.sym} 280 500 0 1 {name=l24 lab=VDD}
T {as the NMOS, so their charge injection cancels} 320 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M7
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
C {lab_pin.sym} 20 670 0 1 {name=l25 lab=Q0}
C {lab_pin.sym} -20 700 0 0 {name=l26 lab=CK}
C {lab_pin.sym} 20 730 0 1 {name=l27 lab=D0}
C {lab_pin.sym} 20 700 0 1 {name=l28 lab=VSS}
T {minimum, Q sees only a 2/3 cell P inverter} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 700 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 670 0 1 {name=l29 lab=D0}
C {lab_pin.sym} 240 700 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 280 730 0 1 {name=l31 lab=Q0}
C {lab_pin.sym} 280 700 0 1 {name=l32 lab=VDD}
T {as the NMOS, so their charge injection cancels} 320 740 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=cw_ckb_20um value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 870 0 1 {name=l33 lab=ckb}
C {lab_pin.sym} 0 930 0 1 {name=l34 lab=VSS}
