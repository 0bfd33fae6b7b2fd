v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 40 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 80 0 1 {name=p3 lab=EN}
C {ipin.sym} -100 120 0 1 {name=p4 lab=VREF}
C {iopin.sym} -100 160 0 1 {name=p5 lab=IB}
C {opin.sym} -100 200 0 0 {name=p6 lab=VREG}
T {ENABLE} 240 -120 0 0 0.35 0.35 {}
T {BIAS} 660 -120 0 0 0.35 0.35 {}
T {ERROR AMPLIFIER} 1080 -120 0 0 0.35 0.35 {}
T {GATE DRIVE AND PASS} 1560 -120 0 0 0.35 0.35 {}
T {VREG DECOUPLING} 2040 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP10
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
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDD}
T {local inverter} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MN10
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
C {lab_pin.sym} 320 130 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 280 160 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 160 0 1 {name=l8 lab=VSS}
T {minimum size} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=MP11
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
C {lab_pin.sym} 320 290 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 320 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 320 350 0 1 {name=l11 lab=gp}
C {lab_pin.sym} 320 320 0 1 {name=l12 lab=VDD}
T {pass off when EN is low} 360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=MP12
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
C {lab_pin.sym} 320 450 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 480 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 320 510 0 1 {name=l15 lab=ea}
C {lab_pin.sym} 320 480 0 1 {name=l16 lab=VDD}
T {stage 2 off as well} 360 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=MN11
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
C {lab_pin.sym} 320 610 0 1 {name=l17 lab=nb}
C {lab_pin.sym} 280 640 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 320 670 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 640 0 1 {name=l20 lab=VSS}
T {bias mirror off} 360 630 0 0 0.2 0.2 {}
C {capa.sym} 300 800 0 0 {name=cw_en_100um
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 300 770 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 300 830 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MP1
W=4
L=2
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
C {lab_pin.sym} 740 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l24 lab=IB}
C {lab_pin.sym} 740 30 0 1 {name=l25 lab=IB}
C {lab_pin.sym} 740 0 0 1 {name=l26 lab=VDD}
T {diode for the 10 uA sink} 780 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 160 0 0 {name=MP2
W=4
L=2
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
C {lab_pin.sym} 740 130 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 700 160 0 0 {name=l28 lab=IB}
C {lab_pin.sym} 740 190 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 740 160 0 1 {name=l30 lab=VDD}
T {1:1 mirror} 780 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=MN1
W=4
L=2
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
C {lab_pin.sym} 740 290 0 1 {name=l31 lab=nb}
C {lab_pin.sym} 700 320 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 740 350 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 740 320 0 1 {name=l34 lab=VSS}
T {10 uA} 780 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MN3
W=8
L=2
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
C {lab_pin.sym} 740 450 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 700 480 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 740 510 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 740 480 0 1 {name=l38 lab=VSS}
T {20 uA tail} 780 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 640 0 0 {name=RF
W=0.35
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 610 0 0 {name=l39 lab=nb}
C {lab_pin.sym} 720 670 0 0 {name=l40 lab=nbf}
C {lab_pin.sym} 700 640 0 0 {name=l41 lab=VSS}
T {218 kOhm} 780 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 800 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l42 lab=nbf}
C {lab_pin.sym} 720 830 0 1 {name=l43 lab=VSS}
T {1.9 pF, with RF keeps VDD ripple out of the sink} 745 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 960 0 0 {name=MN2
W=24
L=2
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
C {lab_pin.sym} 740 930 0 1 {name=l44 lab=gp}
C {lab_pin.sym} 700 960 0 0 {name=l45 lab=nbf}
C {lab_pin.sym} 740 990 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 740 960 0 1 {name=l47 lab=VSS}
T {68 uA sink, 3.3 mA current limit for the ring's 2.4 mA} 780 950 0 0 0.2 0.2 {}
C {capa.sym} 720 1120 0 0 {name=cw_ib_200um
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 720 1090 0 0 {name=l48 lab=IB}
C {lab_pin.sym} 720 1150 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 0 0 0 {name=MN4
W=32
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1160 -30 0 1 {name=l50 lab=d1}
C {lab_pin.sym} 1120 0 0 0 {name=l51 lab=vreff}
C {lab_pin.sym} 1160 30 0 1 {name=l52 lab=s4}
C {lab_pin.sym} 1160 0 0 1 {name=l53 lab=VSS}
T {lvt, for headroom at 1.71 V, on the filtered VREF} 1200 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 160 0 0 {name=MN5
W=32
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1160 130 0 1 {name=l54 lab=ea}
C {lab_pin.sym} 1120 160 0 0 {name=l55 lab=VREG}
C {lab_pin.sym} 1160 190 0 1 {name=l56 lab=s5}
C {lab_pin.sym} 1160 160 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 320 0 0 {name=R4
W=0.35
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1140 290 0 0 {name=l58 lab=s4}
C {lab_pin.sym} 1140 350 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 1120 320 0 0 {name=l60 lab=VSS}
T {10.9 kOhm, sets gm and slew} 1200 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 480 0 0 {name=R5
W=0.35
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1140 450 0 0 {name=l61 lab=s5}
C {lab_pin.sym} 1140 510 0 0 {name=l62 lab=tail}
C {lab_pin.sym} 1120 480 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 640 0 0 {name=MP6
W=32
L=4
nf=4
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
C {lab_pin.sym} 1160 610 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1120 640 0 0 {name=l65 lab=d1}
C {lab_pin.sym} 1160 670 0 1 {name=l66 lab=d1}
C {lab_pin.sym} 1160 640 0 1 {name=l67 lab=VDD}
T {L 4 for the DC gain} 1200 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 800 0 0 {name=MP7
W=32
L=4
nf=4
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
C {lab_pin.sym} 1160 770 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1120 800 0 0 {name=l69 lab=d1}
C {lab_pin.sym} 1160 830 0 1 {name=l70 lab=ea}
C {lab_pin.sym} 1160 800 0 1 {name=l71 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 960 0 0 {name=RZ
W=0.35
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1140 930 0 0 {name=l72 lab=ea}
C {lab_pin.sym} 1140 990 0 0 {name=l73 lab=z}
C {lab_pin.sym} 1120 960 0 0 {name=l74 lab=VSS}
T {43.6 kOhm, zero near 0.5 MHz} 1200 950 0 0 0.2 0.2 {}
C {capa.sym} 1140 1120 0 0 {name=cw_vref_200um
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1140 1090 0 0 {name=l75 lab=VREF}
C {lab_pin.sym} 1140 1150 0 0 {name=l76 lab=VSS}
C {capa.sym} 1140 1280 0 0 {name=cw_ea_40um
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1140 1250 0 0 {name=l77 lab=ea}
C {lab_pin.sym} 1140 1310 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1620 0 0 0 {name=RS8
W=0.35
L=1.8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l80 lab=s8}
C {lab_pin.sym} 1600 0 0 0 {name=l81 lab=VSS}
T {2 kOhm, lowers the gm of stage 2} 1680 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 160 0 0 {name=MP8
W=16
L=0.5
nf=2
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
C {lab_pin.sym} 1640 130 0 1 {name=l82 lab=s8}
C {lab_pin.sym} 1600 160 0 0 {name=l83 lab=ea}
C {lab_pin.sym} 1640 190 0 1 {name=l84 lab=gp}
C {lab_pin.sym} 1640 160 0 1 {name=l85 lab=VDD}
T {takes diode current as VREG rises} 1680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 320 0 0 {name=MP3
W=32
L=1
nf=2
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
C {lab_pin.sym} 1640 290 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1600 320 0 0 {name=l87 lab=gp}
C {lab_pin.sym} 1640 350 0 1 {name=l88 lab=gp}
C {lab_pin.sym} 1640 320 0 1 {name=l89 lab=VDD}
T {gate diode, 1:50 to the pass} 1680 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 480 0 0 {name=MP4a
W=800
L=1
nf=80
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
C {lab_pin.sym} 1640 450 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1600 480 0 0 {name=l91 lab=gp}
C {lab_pin.sym} 1640 510 0 1 {name=l92 lab=VREG}
C {lab_pin.sym} 1640 480 0 1 {name=l93 lab=VDD}
T {pass, 80 fingers of 10 um, L 1 for ro at 10 MHz} 1680 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 640 0 0 {name=MP4b
W=800
L=1
nf=80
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
C {lab_pin.sym} 1640 610 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1600 640 0 0 {name=l95 lab=gp}
C {lab_pin.sym} 1640 670 0 1 {name=l96 lab=VREG}
C {lab_pin.sym} 1640 640 0 1 {name=l97 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 800 0 0 {name=CZ1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l98 lab=z}
C {lab_pin.sym} 1620 830 0 1 {name=l99 lab=gp}
T {6.9 pF in four, over the decoupling} 1645 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 960 0 0 {name=CZ2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l100 lab=z}
C {lab_pin.sym} 1620 990 0 1 {name=l101 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 1120 0 0 {name=CZ3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 1090 0 1 {name=l102 lab=z}
C {lab_pin.sym} 1620 1150 0 1 {name=l103 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 1280 0 0 {name=CZ4 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 1250 0 1 {name=l104 lab=z}
C {lab_pin.sym} 1620 1310 0 1 {name=l105 lab=gp}
C {capa.sym} 1620 1440 0 0 {name=cw_gp_60um
value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1620 1410 0 0 {name=l106 lab=gp}
C {lab_pin.sym} 1620 1470 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN20
W=1000
L=17.3
nf=100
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
C {lab_pin.sym} 2120 -30 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l109 lab=VREG}
C {lab_pin.sym} 2120 30 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l111 lab=VSS}
T {MOS cap, 144 pF each, 430 pF on VREG} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MN21
W=1000
L=17.3
nf=100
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
C {lab_pin.sym} 2120 130 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 2080 160 0 0 {name=l113 lab=VREG}
C {lab_pin.sym} 2120 190 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 2120 160 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=MN22
W=1000
L=17.3
nf=100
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
C {lab_pin.sym} 2120 290 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 2080 320 0 0 {name=l117 lab=VREG}
C {lab_pin.sym} 2120 350 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 2120 320 0 1 {name=l119 lab=VSS}
C {capa.sym} 2100 480 0 0 {name=cw_vreg_200um
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 450 0 0 {name=l120 lab=VREG}
C {lab_pin.sym} 2100 510 0 0 {name=l121 lab=VSS}
T {VREF FILTER} 2480 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2520 0 0 0 {name=RV
W=0.35
L=100
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2520 -30 0 0 {name=l200 lab=VREF}
C {lab_pin.sym} 2520 30 0 0 {name=l201 lab=vreff}
C {lab_pin.sym} 2500 0 0 0 {name=l202 lab=VSS}
T {0.74 MOhm, with MCV a corner near 0.15 MHz} 2580 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 160 0 0 {name=MCV
W=18
L=10
nf=3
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
C {lab_pin.sym} 2540 130 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 2500 160 0 0 {name=l204 lab=vreff}
C {lab_pin.sym} 2540 190 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 2540 160 0 1 {name=l206 lab=VSS}
T {1.4 pF of gate, inverted at VREF} 2580 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 320 0 0 {name=MPS
W=2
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
spiceprefix=X
}
C {lab_pin.sym} 2540 290 0 1 {name=l207 lab=VREF}
C {lab_pin.sym} 2500 320 0 0 {name=l208 lab=fs}
C {lab_pin.sym} 2540 350 0 1 {name=l209 lab=vreff}
C {lab_pin.sym} 2540 320 0 1 {name=l210 lab=VDD}
T {shorts RV while fs is low, lvt to conduct at 0.6 V} 2580 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 480 0 0 {name=MPT
W=0.42
L=8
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
C {lab_pin.sym} 2540 450 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 2500 480 0 0 {name=l212 lab=IB}
C {lab_pin.sym} 2540 510 0 1 {name=l213 lab=fs}
C {lab_pin.sym} 2540 480 0 1 {name=l214 lab=VDD}
T {about 0.3 uA from the 10 uA diode MP1} 2580 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 640 0 0 {name=CT model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 610 0 1 {name=l215 lab=fs}
C {lab_pin.sym} 2520 670 0 1 {name=l216 lab=VSS}
T {1 pF, fs reaches 0.8 V about 3 us after IB starts} 2545 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 800 0 0 {name=MNT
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
C {lab_pin.sym} 2540 770 0 1 {name=l217 lab=fs}
C {lab_pin.sym} 2500 800 0 0 {name=l218 lab=enb}
C {lab_pin.sym} 2540 830 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2540 800 0 1 {name=l220 lab=VSS}
T {restarts the timer while EN is low} 2580 790 0 0 0.2 0.2 {}
C {capa.sym} 2520 960 0 0 {name=cw_vreff_40um
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2520 930 0 0 {name=l221 lab=vreff}
C {lab_pin.sym} 2520 990 0 0 {name=l222 lab=VSS}
C {capa.sym} 2520 1120 0 0 {name=cw_fs_40um
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2520 1090 0 0 {name=l223 lab=fs}
C {lab_pin.sym} 2520 1150 0 0 {name=l224 lab=VSS}
