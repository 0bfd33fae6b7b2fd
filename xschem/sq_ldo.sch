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
T {PASS} 1500 -120 0 0 0.35 0.35 {}
T {VREG DECOUPLING} 1920 -120 0 0 0.35 0.35 {}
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
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=VDD}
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
C {lab_pin.sym} 320 350 0 1 {name=l9 lab=gp}
C {lab_pin.sym} 280 320 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 320 290 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 320 0 1 {name=l12 lab=VDD}
T {pass off when EN is low} 360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=MN11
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
C {lab_pin.sym} 320 450 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 280 480 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 320 510 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 480 0 1 {name=l16 lab=VSS}
T {bias mirror off} 360 470 0 0 0.2 0.2 {}
C {capa.sym} 300 640 0 0 {name=cw_en_100um
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 300 610 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 300 670 0 0 {name=l18 lab=VSS}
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
C {lab_pin.sym} 740 30 0 1 {name=l19 lab=IB}
C {lab_pin.sym} 700 0 0 0 {name=l20 lab=IB}
C {lab_pin.sym} 740 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l22 lab=VDD}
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
C {lab_pin.sym} 740 190 0 1 {name=l23 lab=nb}
C {lab_pin.sym} 700 160 0 0 {name=l24 lab=IB}
C {lab_pin.sym} 740 130 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 740 160 0 1 {name=l26 lab=VDD}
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
C {lab_pin.sym} 740 290 0 1 {name=l27 lab=nb}
C {lab_pin.sym} 700 320 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 740 350 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 740 320 0 1 {name=l30 lab=VSS}
T {10 uA} 780 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MN2
W=1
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
C {lab_pin.sym} 740 450 0 1 {name=l31 lab=gp}
C {lab_pin.sym} 700 480 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 740 510 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 740 480 0 1 {name=l34 lab=VSS}
T {2.5 uA floor, pass down to 0.15 mA for a light ring} 780 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 640 0 0 {name=MN3
W=16
L=2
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
C {lab_pin.sym} 740 610 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 700 640 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 740 670 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 740 640 0 1 {name=l38 lab=VSS}
T {40 uA tail} 780 630 0 0 0.2 0.2 {}
C {capa.sym} 720 800 0 0 {name=cw_ib_200um
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 720 770 0 0 {name=l39 lab=IB}
C {lab_pin.sym} 720 830 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=MN4
W=4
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
C {lab_pin.sym} 1160 -30 0 1 {name=l41 lab=gp}
C {lab_pin.sym} 1120 0 0 0 {name=l42 lab=VREF}
C {lab_pin.sym} 1160 30 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1160 0 0 1 {name=l44 lab=VSS}
T {sinks more from the gate diode when VREG is low} 1200 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 160 0 0 {name=MN5
W=4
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
C {lab_pin.sym} 1160 130 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1120 160 0 0 {name=l46 lab=VREG}
C {lab_pin.sym} 1160 190 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1160 160 0 1 {name=l48 lab=VSS}
T {VREG side, drain to VDD} 1200 150 0 0 0.2 0.2 {}
C {capa.sym} 1140 320 0 0 {name=cw_vref_200um
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1140 290 0 0 {name=l49 lab=VREF}
C {lab_pin.sym} 1140 350 0 0 {name=l50 lab=VSS}
C {capa.sym} 1140 480 0 0 {name=cw_gp_60um
value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1140 450 0 0 {name=l51 lab=gp}
C {lab_pin.sym} 1140 510 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MP3
W=40
L=1.2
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
C {lab_pin.sym} 1580 30 0 1 {name=l53 lab=gp}
C {lab_pin.sym} 1540 0 0 0 {name=l54 lab=gp}
C {lab_pin.sym} 1580 -30 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1580 0 0 1 {name=l56 lab=VDD}
T {gate diode, 1:60 to the pass} 1620 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 160 0 0 {name=MP4a
W=800
L=1.2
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
C {lab_pin.sym} 1580 190 0 1 {name=l57 lab=VREG}
C {lab_pin.sym} 1540 160 0 0 {name=l58 lab=gp}
C {lab_pin.sym} 1580 130 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1580 160 0 1 {name=l60 lab=VDD}
T {pass, 3 x 80 fingers of 10 um, L 1.2 for ro} 1620 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 320 0 0 {name=MP4b
W=800
L=1.2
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
C {lab_pin.sym} 1580 350 0 1 {name=l61 lab=VREG}
C {lab_pin.sym} 1540 320 0 0 {name=l62 lab=gp}
C {lab_pin.sym} 1580 290 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1580 320 0 1 {name=l64 lab=VDD}
T {pass} 1620 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 480 0 0 {name=MP4c
W=800
L=1.2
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
C {lab_pin.sym} 1580 510 0 1 {name=l65 lab=VREG}
C {lab_pin.sym} 1540 480 0 0 {name=l66 lab=gp}
C {lab_pin.sym} 1580 450 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1580 480 0 1 {name=l68 lab=VDD}
T {pass} 1620 470 0 0 0.2 0.2 {}
C {capa.sym} 1560 800 0 0 {name=cw_vreg_200um
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1560 770 0 0 {name=l73 lab=VREG}
C {lab_pin.sym} 1560 830 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 960 0 0 {name=MP5
W=720
L=6
nf=120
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
C {lab_pin.sym} 1580 990 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1540 960 0 0 {name=l76 lab=gp}
C {lab_pin.sym} 1580 930 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1580 960 0 1 {name=l78 lab=VDD}
T {MOS cap, 36 pF, holds the gate to VDD at 10 MHz} 1620 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 0 0 0 {name=MN20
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
C {lab_pin.sym} 2000 -30 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1960 0 0 0 {name=l88 lab=VREG}
C {lab_pin.sym} 2000 30 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2000 0 0 1 {name=l90 lab=VSS}
T {MOS cap, 144 pF each, 430 pF on VREG} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 160 0 0 {name=MN21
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
C {lab_pin.sym} 2000 130 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1960 160 0 0 {name=l92 lab=VREG}
C {lab_pin.sym} 2000 190 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2000 160 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1980 320 0 0 {name=MN22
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
C {lab_pin.sym} 2000 290 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1960 320 0 0 {name=l96 lab=VREG}
C {lab_pin.sym} 2000 350 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2000 320 0 1 {name=l98 lab=VSS}
