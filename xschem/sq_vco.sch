v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=VREG}
C {iopin.sym} -400 -560 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 1 {name=p3 lab=VCTRL}
C {iopin.sym} -400 -480 0 1 {name=p4 lab=IB}
C {ipin.sym} -400 -440 0 1 {name=p5 lab=B5}
C {ipin.sym} -400 -400 0 1 {name=p6 lab=B4}
C {ipin.sym} -400 -360 0 1 {name=p7 lab=B3}
C {ipin.sym} -400 -320 0 1 {name=p8 lab=B2}
C {ipin.sym} -400 -280 0 1 {name=p9 lab=B1}
C {ipin.sym} -400 -240 0 1 {name=p10 lab=B0}
C {opin.sym} -400 -200 0 1 {name=p11 lab=OSC}
T {BIAS} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MPB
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
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l12 lab=VREG}
C {lab_pin.sym} -20 -600 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 20 -570 0 1 {name=l14 lab=IB}
C {lab_pin.sym} 20 -600 0 1 {name=l15 lab=VREG}
T {10 uA diode, long L} 45 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=MNC
W=64
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l20 lab=VBPC}
C {lab_pin.sym} -20 -400 0 0 {name=l21 lab=VCTRL}
C {lab_pin.sym} 20 -370 0 1 {name=l22 lab=DEG}
C {lab_pin.sym} 20 -400 0 1 {name=l23 lab=VSS}
T {weak inversion, so its source stays low at 1.25 V; twice the current at the same density halves the converter's input noise} 45 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 0 -250 0 0 {name=RC
W=0.42
L=97.5
model=res_generic_nd
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -280 0 1 {name=l24 lab=DEG}
C {lab_pin.sym} 0 -220 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -20 -250 0 0 {name=l26 lab=VSS}
T {n+ diffusion, 28k, rises 24% over temperature against MNC's falling threshold} 25 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -400 0 0 {name=MPC
W=16
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 270 -430 0 1 {name=l27 lab=VREG}
C {lab_pin.sym} 230 -400 0 0 {name=l28 lab=VBPC}
C {lab_pin.sym} 270 -370 0 1 {name=l29 lab=VBPC}
C {lab_pin.sym} 270 -400 0 1 {name=l30 lab=VREG}
T {wide control diode, low Vsg leaves MNC headroom; half length, so its pole with MPCC near 25 MHz} 295 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=MPCC
W=144
L=0.5
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l31 lab=VREG}
C {lab_pin.sym} 480 -400 0 0 {name=l32 lab=VBPC}
C {lab_pin.sym} 520 -370 0 1 {name=l33 lab=VBN}
C {lab_pin.sym} 520 -400 0 1 {name=l34 lab=VREG}
T {1:9, the controlled share sets most of the current; L 0.5 for a small gate} 545 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -600 0 0 {name=MND
W=7
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l35 lab=VBN}
C {lab_pin.sym} 480 -600 0 0 {name=l36 lab=VBN}
C {lab_pin.sym} 520 -570 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 520 -600 0 1 {name=l38 lab=VSS}
T {1:6.2 to the starvers} 545 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -400 0 0 {name=MNM
W=8
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l47 lab=VBP}
C {lab_pin.sym} 980 -400 0 0 {name=l48 lab=VBN}
C {lab_pin.sym} 1020 -370 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1020 -400 0 1 {name=l50 lab=VSS}
T {8:7 to MND, so the PMOS side carries the same} 1045 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -600 0 0 {name=MPD
W=16
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l51 lab=VREG}
C {lab_pin.sym} 980 -600 0 0 {name=l52 lab=VBP}
C {lab_pin.sym} 1020 -570 0 1 {name=l53 lab=VBP}
C {lab_pin.sym} 1020 -600 0 1 {name=l54 lab=VREG}
T {1:5.4 to the starvers} 1045 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -250 0 0 {name=CDN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -280 0 1 {name=l55 lab=VBN}
C {lab_pin.sym} 1000 -220 0 1 {name=l56 lab=VSS}
T {0.8 pF, holds VBN against starver Cgd} 1025 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -250 0 0 {name=CDP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -280 0 1 {name=l57 lab=VREG}
C {lab_pin.sym} 1200 -220 0 1 {name=l58 lab=VBP}
T {0.8 pF, same for VBP} 1225 -270 0 0 0.2 0.2 {}
C {capa.sym} 1250 -600 0 0 {name=cw_vbn_60um value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1250 -630 0 1 {name=l59 lab=VBN}
C {lab_pin.sym} 1250 -570 0 1 {name=l60 lab=VSS}
C {capa.sym} 1350 -600 0 0 {name=cw_vbp_60um value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1350 -630 0 1 {name=l61 lab=VBP}
C {lab_pin.sym} 1350 -570 0 1 {name=l62 lab=VSS}
C {capa.sym} 1450 -600 0 0 {name=cw_vctrl_50um value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1450 -630 0 1 {name=l63 lab=VCTRL}
C {lab_pin.sym} 1450 -570 0 1 {name=l64 lab=VSS}
C {capa.sym} 1550 -600 0 0 {name=cw_ib_50um value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1550 -630 0 1 {name=l65 lab=IB}
C {lab_pin.sym} 1550 -570 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MQ1
W=6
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
spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l430 lab=PS1}
C {lab_pin.sym} 180 150 0 0 {name=l431 lab=OSC}
C {lab_pin.sym} 220 180 0 1 {name=l432 lab=NA}
C {lab_pin.sym} 220 150 0 1 {name=l433 lab=VREG}
T {standard Vt in parallel, its drive rises with temperature} 245 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MQ2
W=6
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
spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l434 lab=PS2}
C {lab_pin.sym} 580 150 0 0 {name=l435 lab=NA}
C {lab_pin.sym} 620 180 0 1 {name=l436 lab=NB}
C {lab_pin.sym} 620 150 0 1 {name=l437 lab=VREG}
T {standard Vt in parallel, its drive rises with temperature} 645 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MQ3
W=6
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
spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l438 lab=PS3}
C {lab_pin.sym} 980 150 0 0 {name=l439 lab=NB}
C {lab_pin.sym} 1020 180 0 1 {name=l440 lab=OSC}
C {lab_pin.sym} 1020 150 0 1 {name=l441 lab=VREG}
T {standard Vt in parallel, its drive rises with temperature} 1045 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 -250 0 0 {name=RF
L=5.18
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 250 -280 0 1 {name=l442 lab=VREG}
C {lab_pin.sym} 250 -220 0 1 {name=l443 lab=VBN}
C {lab_pin.sym} 230 -250 0 0 {name=l444 lab=VSS}
T {6.2k from VREG, the fixed share, nearly flat over temperature} 275 -270 0 0 0.2 0.2 {}
T {RING} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPS1
W=124.8
L=0.35
nf=26
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l67 lab=VREG}
C {lab_pin.sym} -20 0 0 0 {name=l68 lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l69 lab=PS1}
C {lab_pin.sym} 20 0 0 1 {name=l70 lab=VREG}
T {starver, wide for headroom} 45 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MP1
W=40
L=0.35
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l71 lab=PS1}
C {lab_pin.sym} -20 150 0 0 {name=l72 lab=OSC}
C {lab_pin.sym} 20 180 0 1 {name=l73 lab=NA}
C {lab_pin.sym} 20 150 0 1 {name=l74 lab=VREG}
T {lvt, wide, so the starver sets the delay} 45 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN1
W=30
L=0.15
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l75 lab=NA}
C {lab_pin.sym} -20 300 0 0 {name=l76 lab=OSC}
C {lab_pin.sym} 20 330 0 1 {name=l77 lab=NS1}
C {lab_pin.sym} 20 300 0 1 {name=l78 lab=VSS}
T {min L, so the switch outruns the starver hot} 45 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=MNS1
W=62.4
L=0.3
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l79 lab=NS1}
C {lab_pin.sym} -20 450 0 0 {name=l80 lab=VBN}
C {lab_pin.sym} 20 480 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l82 lab=VSS}
T {starver} 45 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPS2
W=124.8
L=0.35
nf=26
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l83 lab=VREG}
C {lab_pin.sym} 380 0 0 0 {name=l84 lab=VBP}
C {lab_pin.sym} 420 30 0 1 {name=l85 lab=PS2}
C {lab_pin.sym} 420 0 0 1 {name=l86 lab=VREG}
T {starver, wide for headroom} 445 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 150 0 0 {name=MP2
W=40
L=0.35
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l87 lab=PS2}
C {lab_pin.sym} 380 150 0 0 {name=l88 lab=NA}
C {lab_pin.sym} 420 180 0 1 {name=l89 lab=NB}
C {lab_pin.sym} 420 150 0 1 {name=l90 lab=VREG}
T {lvt, wide, so the starver sets the delay} 445 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MN2
W=30
L=0.15
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l91 lab=NB}
C {lab_pin.sym} 380 300 0 0 {name=l92 lab=NA}
C {lab_pin.sym} 420 330 0 1 {name=l93 lab=NS2}
C {lab_pin.sym} 420 300 0 1 {name=l94 lab=VSS}
T {min L, so the switch outruns the starver hot} 445 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 450 0 0 {name=MNS2
W=62.4
L=0.3
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l95 lab=NS2}
C {lab_pin.sym} 380 450 0 0 {name=l96 lab=VBN}
C {lab_pin.sym} 420 480 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 420 450 0 1 {name=l98 lab=VSS}
T {starver} 445 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPS3
W=124.8
L=0.35
nf=26
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l99 lab=VREG}
C {lab_pin.sym} 780 0 0 0 {name=l100 lab=VBP}
C {lab_pin.sym} 820 30 0 1 {name=l101 lab=PS3}
C {lab_pin.sym} 820 0 0 1 {name=l102 lab=VREG}
T {starver, wide for headroom} 845 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 150 0 0 {name=MP3
W=40
L=0.35
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l103 lab=PS3}
C {lab_pin.sym} 780 150 0 0 {name=l104 lab=NB}
C {lab_pin.sym} 820 180 0 1 {name=l105 lab=OSC}
C {lab_pin.sym} 820 150 0 1 {name=l106 lab=VREG}
T {lvt, wide, so the starver sets the delay} 845 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MN3
W=30
L=0.15
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l107 lab=OSC}
C {lab_pin.sym} 780 300 0 0 {name=l108 lab=NB}
C {lab_pin.sym} 820 330 0 1 {name=l109 lab=NS3}
C {lab_pin.sym} 820 300 0 1 {name=l110 lab=VSS}
T {min L, so the switch outruns the starver hot} 845 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 450 0 0 {name=MNS3
W=62.4
L=0.3
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l111 lab=NS3}
C {lab_pin.sym} 780 450 0 0 {name=l112 lab=VBN}
C {lab_pin.sym} 820 480 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 820 450 0 1 {name=l114 lab=VSS}
T {starver} 845 430 0 0 0.2 0.2 {}
T {BAND CAPACITORS} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CB4A model=cap_mim_m3_1 W=4.84 L=4.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l115 lab=NA}
C {lab_pin.sym} 0 730 0 1 {name=l116 lab=T4A}
T {50 fF, split over the ring} 25 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MB4A
W=4.81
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
C {lab_pin.sym} 20 820 0 1 {name=l117 lab=T4A}
C {lab_pin.sym} -20 850 0 0 {name=l118 lab=B4}
C {lab_pin.sym} 20 880 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l120 lab=VSS}
T {switch scales with weight} 45 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 700 0 0 {name=CB4B model=cap_mim_m3_1 W=4.84 L=4.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 670 0 1 {name=l121 lab=NB}
C {lab_pin.sym} 250 730 0 1 {name=l122 lab=T4B}
T {50 fF, split over the ring} 275 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 850 0 0 {name=MB4B
W=4.81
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
C {lab_pin.sym} 270 820 0 1 {name=l123 lab=T4B}
C {lab_pin.sym} 230 850 0 0 {name=l124 lab=B4}
C {lab_pin.sym} 270 880 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 270 850 0 1 {name=l126 lab=VSS}
T {switch scales with weight} 295 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 700 0 0 {name=CB4C model=cap_mim_m3_1 W=4.84 L=4.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=l127 lab=OSC}
C {lab_pin.sym} 500 730 0 1 {name=l128 lab=T4C}
T {50 fF, split over the ring} 525 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 850 0 0 {name=MB4C
W=4.81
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
C {lab_pin.sym} 520 820 0 1 {name=l129 lab=T4C}
C {lab_pin.sym} 480 850 0 0 {name=l130 lab=B4}
C {lab_pin.sym} 520 880 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 520 850 0 1 {name=l132 lab=VSS}
T {switch scales with weight} 545 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 700 0 0 {name=CB3B model=cap_mim_m3_1 W=4.19 L=4.19 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 670 0 1 {name=l133 lab=NB}
C {lab_pin.sym} 750 730 0 1 {name=l134 lab=T3B}
T {38 fF, split over the ring} 775 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 850 0 0 {name=MB3B
W=3.65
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
C {lab_pin.sym} 770 820 0 1 {name=l135 lab=T3B}
C {lab_pin.sym} 730 850 0 0 {name=l136 lab=B3}
C {lab_pin.sym} 770 880 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 770 850 0 1 {name=l138 lab=VSS}
T {switch scales with weight} 795 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=CB3C model=cap_mim_m3_1 W=4.19 L=4.19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 1 {name=l139 lab=OSC}
C {lab_pin.sym} 1000 730 0 1 {name=l140 lab=T3C}
T {38 fF, split over the ring} 1025 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 850 0 0 {name=MB3C
W=3.65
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
C {lab_pin.sym} 1020 820 0 1 {name=l141 lab=T3C}
C {lab_pin.sym} 980 850 0 0 {name=l142 lab=B3}
C {lab_pin.sym} 1020 880 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1020 850 0 1 {name=l144 lab=VSS}
T {switch scales with weight} 1045 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 700 0 0 {name=CB2 model=cap_mim_m3_1 W=4.1 L=4.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1250 670 0 1 {name=l145 lab=NA}
C {lab_pin.sym} 1250 730 0 1 {name=l146 lab=T2}
T {36 fF, trimmed for its node} 1275 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 850 0 0 {name=MB2
W=3.49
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
C {lab_pin.sym} 1270 820 0 1 {name=l147 lab=T2}
C {lab_pin.sym} 1230 850 0 0 {name=l148 lab=B2}
C {lab_pin.sym} 1270 880 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1270 850 0 1 {name=l150 lab=VSS}
T {switch scales with weight} 1295 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 700 0 0 {name=CB1 model=cap_mim_m3_1 W=3.06 L=3.06 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 670 0 1 {name=l151 lab=OSC}
C {lab_pin.sym} 1500 730 0 1 {name=l152 lab=T1}
T {21 fF, trimmed for its node} 1525 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 850 0 0 {name=MB1
W=2.02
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
C {lab_pin.sym} 1520 820 0 1 {name=l153 lab=T1}
C {lab_pin.sym} 1480 850 0 0 {name=l154 lab=B1}
C {lab_pin.sym} 1520 880 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1520 850 0 1 {name=l156 lab=VSS}
T {switch scales with weight} 1545 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 700 0 0 {name=CB0 model=cap_mim_m3_1 W=1.91 L=1.91 MF=1 spiceprefix=X}
C {lab_pin.sym} 1750 670 0 1 {name=l157 lab=NA}
C {lab_pin.sym} 1750 730 0 1 {name=l158 lab=T0}
T {8.4 fF, trimmed for its node} 1775 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 850 0 0 {name=MB0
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1770 820 0 1 {name=l159 lab=T0}
C {lab_pin.sym} 1730 850 0 0 {name=l160 lab=B0}
C {lab_pin.sym} 1770 880 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 1770 850 0 1 {name=l162 lab=VSS}
T {switch scales with weight} 1795 830 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=cw_osc_40um value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 970 0 1 {name=l163 lab=OSC}
C {lab_pin.sym} 0 1030 0 1 {name=l164 lab=VSS}
C {capa.sym} 100 1000 0 0 {name=cw_b5_30um value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 100 970 0 1 {name=l165 lab=B5}
C {lab_pin.sym} 100 1030 0 1 {name=l166 lab=VSS}
C {capa.sym} 200 1000 0 0 {name=cw_b4_30um value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 970 0 1 {name=l167 lab=B4}
C {lab_pin.sym} 200 1030 0 1 {name=l168 lab=VSS}
C {capa.sym} 300 1000 0 0 {name=cw_b3_30um value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 300 970 0 1 {name=l169 lab=B3}
C {lab_pin.sym} 300 1030 0 1 {name=l170 lab=VSS}
C {capa.sym} 400 1000 0 0 {name=cw_b2_30um value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 970 0 1 {name=l171 lab=B2}
C {lab_pin.sym} 400 1030 0 1 {name=l172 lab=VSS}
C {capa.sym} 500 1000 0 0 {name=cw_b1_30um value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 500 970 0 1 {name=l173 lab=B1}
C {lab_pin.sym} 500 1030 0 1 {name=l174 lab=VSS}
C {capa.sym} 600 1000 0 0 {name=cw_b0_30um value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 970 0 1 {name=l175 lab=B0}
C {lab_pin.sym} 600 1030 0 1 {name=l176 lab=VSS}
T {OFF PLATE HOLD} 0 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MH4A
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l320 lab=VBN}
C {lab_pin.sym} -20 1200 0 0 {name=l321 lab=B4}
C {lab_pin.sym} 20 1230 0 1 {name=l322 lab=T4A}
C {lab_pin.sym} 20 1200 0 1 {name=l323 lab=VREG}
T {holds the off plate near VBN} 45 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 1200 0 0 {name=MH4B
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 270 1170 0 1 {name=l324 lab=VBN}
C {lab_pin.sym} 230 1200 0 0 {name=l325 lab=B4}
C {lab_pin.sym} 270 1230 0 1 {name=l326 lab=T4B}
C {lab_pin.sym} 270 1200 0 1 {name=l327 lab=VREG}
T {holds the off plate near VBN} 295 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1200 0 0 {name=MH4C
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l328 lab=VBN}
C {lab_pin.sym} 480 1200 0 0 {name=l329 lab=B4}
C {lab_pin.sym} 520 1230 0 1 {name=l330 lab=T4C}
C {lab_pin.sym} 520 1200 0 1 {name=l331 lab=VREG}
T {holds the off plate near VBN} 545 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 1200 0 0 {name=MH3B
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 770 1170 0 1 {name=l332 lab=VBN}
C {lab_pin.sym} 730 1200 0 0 {name=l333 lab=B3}
C {lab_pin.sym} 770 1230 0 1 {name=l334 lab=T3B}
C {lab_pin.sym} 770 1200 0 1 {name=l335 lab=VREG}
T {holds the off plate near VBN} 795 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MH3C
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l336 lab=VBN}
C {lab_pin.sym} 980 1200 0 0 {name=l337 lab=B3}
C {lab_pin.sym} 1020 1230 0 1 {name=l338 lab=T3C}
C {lab_pin.sym} 1020 1200 0 1 {name=l339 lab=VREG}
T {holds the off plate near VBN} 1045 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 1200 0 0 {name=MH2
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1270 1170 0 1 {name=l340 lab=VBN}
C {lab_pin.sym} 1230 1200 0 0 {name=l341 lab=B2}
C {lab_pin.sym} 1270 1230 0 1 {name=l342 lab=T2}
C {lab_pin.sym} 1270 1200 0 1 {name=l343 lab=VREG}
T {holds the off plate near VBN} 1295 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=MH1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l344 lab=VBN}
C {lab_pin.sym} 1480 1200 0 0 {name=l345 lab=B1}
C {lab_pin.sym} 1520 1230 0 1 {name=l346 lab=T1}
C {lab_pin.sym} 1520 1200 0 1 {name=l347 lab=VREG}
T {holds the off plate near VBN} 1545 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 1200 0 0 {name=MH0
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1770 1170 0 1 {name=l348 lab=VBN}
C {lab_pin.sym} 1730 1200 0 0 {name=l349 lab=B0}
C {lab_pin.sym} 1770 1230 0 1 {name=l350 lab=T0}
C {lab_pin.sym} 1770 1200 0 1 {name=l351 lab=VREG}
T {holds the off plate near VBN} 1795 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 700 0 0 {name=CB5A model=cap_mim_m3_1 W=6.96 L=6.96 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 670 0 1 {name=l400 lab=NA}
C {lab_pin.sym} 2000 730 0 1 {name=l401 lab=T5A}
T {101 fF, 32 units, split over the ring} 2025 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 850 0 0 {name=MB5A
W=5.8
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
C {lab_pin.sym} 2020 820 0 1 {name=l402 lab=T5A}
C {lab_pin.sym} 1980 850 0 0 {name=l403 lab=B5}
C {lab_pin.sym} 2020 880 0 1 {name=l404 lab=VSS}
C {lab_pin.sym} 2020 850 0 1 {name=l405 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=MH5A
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l406 lab=VBN}
C {lab_pin.sym} 1980 1200 0 0 {name=l407 lab=B5}
C {lab_pin.sym} 2020 1230 0 1 {name=l408 lab=T5A}
C {lab_pin.sym} 2020 1200 0 1 {name=l409 lab=VREG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 700 0 0 {name=CB5B model=cap_mim_m3_1 W=6.96 L=6.96 MF=1 spiceprefix=X}
C {lab_pin.sym} 2250 670 0 1 {name=l410 lab=NB}
C {lab_pin.sym} 2250 730 0 1 {name=l411 lab=T5B}
T {101 fF} 2275 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 850 0 0 {name=MB5B
W=5.8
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
C {lab_pin.sym} 2270 820 0 1 {name=l412 lab=T5B}
C {lab_pin.sym} 2230 850 0 0 {name=l413 lab=B5}
C {lab_pin.sym} 2270 880 0 1 {name=l414 lab=VSS}
C {lab_pin.sym} 2270 850 0 1 {name=l415 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 1200 0 0 {name=MH5B
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2270 1170 0 1 {name=l416 lab=VBN}
C {lab_pin.sym} 2230 1200 0 0 {name=l417 lab=B5}
C {lab_pin.sym} 2270 1230 0 1 {name=l418 lab=T5B}
C {lab_pin.sym} 2270 1200 0 1 {name=l419 lab=VREG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 700 0 0 {name=CB5C model=cap_mim_m3_1 W=6.96 L=6.96 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 670 0 1 {name=l420 lab=OSC}
C {lab_pin.sym} 2500 730 0 1 {name=l421 lab=T5C}
T {101 fF} 2525 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 850 0 0 {name=MB5C
W=5.8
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
C {lab_pin.sym} 2520 820 0 1 {name=l422 lab=T5C}
C {lab_pin.sym} 2480 850 0 0 {name=l423 lab=B5}
C {lab_pin.sym} 2520 880 0 1 {name=l424 lab=VSS}
C {lab_pin.sym} 2520 850 0 1 {name=l425 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1200 0 0 {name=MH5C
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l426 lab=VBN}
C {lab_pin.sym} 2480 1200 0 0 {name=l427 lab=B5}
C {lab_pin.sym} 2520 1230 0 1 {name=l428 lab=T5C}
C {lab_pin.sym} 2520 1200 0 1 {name=l429 lab=VREG}
T {switch scales with weight} 2045 830 0 0 0.2 0.2 {}
T {holds the off plate near VBN} 2045 1180 0 0 0.2 0.2 {}
T {switch scales with weight} 2295 830 0 0 0.2 0.2 {}
T {holds the off plate near VBN} 2295 1180 0 0 0.2 0.2 {}
T {switch scales with weight} 2545 830 0 0 0.2 0.2 {}
T {holds the off plate near VBN} 2545 1180 0 0 0.2 0.2 {}
