v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 40 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 80 0 1 {name=p3 lab=EN}
C {iopin.sym} -100 120 0 1 {name=p4 lab=IB_CP}
C {iopin.sym} -100 160 0 1 {name=p5 lab=IB_LDO}
C {iopin.sym} -100 200 0 1 {name=p6 lab=IB_VCO}
C {opin.sym} -100 240 0 0 {name=p7 lab=VREF}
C {opin.sym} -100 280 0 0 {name=p8 lab=VMID}
T {ENABLE} 240 -120 0 0 0.35 0.35 {}
T {START-UP} 660 -120 0 0 0.35 0.35 {}
T {BETA MULTIPLIER} 1080 -120 0 0 0.35 0.35 {}
T {SINKS} 1500 -120 0 0 0.35 0.35 {}
T {VREF} 1920 -120 0 0 0.35 0.35 {}
T {VMID} 2340 -120 0 0 0.35 0.35 {}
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
C {lab_pin.sym} 320 350 0 1 {name=l9 lab=np}
C {lab_pin.sym} 280 320 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 320 290 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 320 0 1 {name=l12 lab=VDD}
T {mirror gates to VDD when off} 360 310 0 0 0.2 0.2 {}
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
T {sink gates to VSS when off} 360 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=MN12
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
C {lab_pin.sym} 320 610 0 1 {name=l17 lab=st}
C {lab_pin.sym} 280 640 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 320 670 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 640 0 1 {name=l20 lab=VSS}
T {start-up node low when off} 360 630 0 0 0.2 0.2 {}
C {capa.sym} 300 800 0 0 {name=cw_en_100um
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 300 770 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 300 830 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP20
W=0.42
L=16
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
C {lab_pin.sym} 740 30 0 1 {name=l23 lab=st}
C {lab_pin.sym} 700 0 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 740 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l26 lab=VDD}
T {weak pull-up, under 1 uA} 780 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 160 0 0 {name=MN20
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 130 0 1 {name=l27 lab=st}
C {lab_pin.sym} 700 160 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 740 190 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 740 160 0 1 {name=l30 lab=VSS}
T {pulls st low once nb is up} 780 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=MN21
W=1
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
C {lab_pin.sym} 740 290 0 1 {name=l31 lab=np}
C {lab_pin.sym} 700 320 0 0 {name=l32 lab=st}
C {lab_pin.sym} 740 350 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 740 320 0 1 {name=l34 lab=VSS}
T {kicks np down from the zero state} 780 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 0 0 0 {name=MP1
W=8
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
C {lab_pin.sym} 1160 30 0 1 {name=l35 lab=np}
C {lab_pin.sym} 1120 0 0 0 {name=l36 lab=np}
C {lab_pin.sym} 1160 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1160 0 0 1 {name=l38 lab=VDD}
T {lvt for headroom at 1.71 V} 1200 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 160 0 0 {name=MP2
W=8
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
C {lab_pin.sym} 1160 190 0 1 {name=l39 lab=nb}
C {lab_pin.sym} 1120 160 0 0 {name=l40 lab=np}
C {lab_pin.sym} 1160 130 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1160 160 0 1 {name=l42 lab=VDD}
T {1:1 mirror} 1200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 320 0 0 {name=MN1
W=8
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
C {lab_pin.sym} 1160 290 0 1 {name=l43 lab=nb}
C {lab_pin.sym} 1120 320 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 1160 350 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1160 320 0 1 {name=l46 lab=VSS}
T {unit device} 1200 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 480 0 0 {name=MN2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 450 0 1 {name=l47 lab=np}
C {lab_pin.sym} 1120 480 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 1160 510 0 1 {name=l49 lab=ns}
C {lab_pin.sym} 1160 480 0 1 {name=l50 lab=VSS}
T {K = 4} 1200 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 640 0 0 {name=R1
W=0.35
L=6.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1140 610 0 0 {name=l51 lab=ns}
C {lab_pin.sym} 1140 670 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1120 640 0 0 {name=l53 lab=VSS}
T {sets 10 uA} 1180 630 0 0 0.2 0.2 {}
C {capa.sym} 1140 800 0 0 {name=cw_nb_60um
value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1140 770 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 1140 830 0 0 {name=l55 lab=VSS}
C {capa.sym} 1140 960 0 0 {name=cw_np_60um
value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1140 930 0 0 {name=l56 lab=np}
C {lab_pin.sym} 1140 990 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=MN4
W=8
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
C {lab_pin.sym} 1580 130 0 1 {name=l58 lab=IB_LDO}
C {lab_pin.sym} 1540 160 0 0 {name=l59 lab=nb}
C {lab_pin.sym} 1580 190 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1580 160 0 1 {name=l61 lab=VSS}
T {copy of MN1, 10 uA} 1620 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 320 0 0 {name=MN5
W=8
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
C {lab_pin.sym} 1580 290 0 1 {name=l62 lab=IB_VCO}
C {lab_pin.sym} 1540 320 0 0 {name=l63 lab=nb}
C {lab_pin.sym} 1580 350 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1580 320 0 1 {name=l65 lab=VSS}
T {PTAT share of IB_VCO} 1620 310 0 0 0.2 0.2 {}
C {capa.sym} 1560 480 0 0 {name=cw_ib_cp_200um
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1560 450 0 0 {name=l66 lab=IB_CP}
C {lab_pin.sym} 1560 510 0 0 {name=l67 lab=VSS}
C {capa.sym} 1560 640 0 0 {name=cw_ib_ldo_200um
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1560 610 0 0 {name=l68 lab=IB_LDO}
C {lab_pin.sym} 1560 670 0 0 {name=l69 lab=VSS}
C {capa.sym} 1560 800 0 0 {name=cw_ib_vco_200um
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1560 770 0 0 {name=l70 lab=IB_VCO}
C {lab_pin.sym} 1560 830 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 0 0 0 {name=MP3
W=8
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
C {lab_pin.sym} 2000 30 0 1 {name=l72 lab=vr0}
C {lab_pin.sym} 1960 0 0 0 {name=l73 lab=np}
C {lab_pin.sym} 2000 -30 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 2000 0 0 1 {name=l75 lab=VDD}
T {10 uA into the VREF stack} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1980 160 0 0 {name=R2
W=0.35
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1980 130 0 0 {name=l76 lab=vr0}
C {lab_pin.sym} 1980 190 0 0 {name=l77 lab=vr1}
C {lab_pin.sym} 1960 160 0 0 {name=l78 lab=VSS}
T {I R against VBE, 50 mV above the first cut for the ring's speed} 2020 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1980 320 0 0 {name=Q6
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 2000 290 0 1 {name=l79 lab=vr1}
C {lab_pin.sym} 1960 320 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 2000 350 0 1 {name=l81 lab=VSS}
T {substrate PNP, -1.7 mV/K CTAT half of VREF} 2040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1980 480 0 0 {name=R3
W=0.35
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1980 450 0 0 {name=l82 lab=vr0}
C {lab_pin.sym} 1980 510 0 0 {name=l83 lab=VREF}
C {lab_pin.sym} 1960 480 0 0 {name=l84 lab=VSS}
T {ripple filter, 100 k} 2020 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 640 0 0 {name=MN7
W=50
L=8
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
C {lab_pin.sym} 2000 610 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1960 640 0 0 {name=l86 lab=VREF}
C {lab_pin.sym} 2000 670 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2000 640 0 1 {name=l88 lab=VSS}
T {MOS cap, about 3.5 pF} 2040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 800 0 0 {name=MN8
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
C {lab_pin.sym} 2000 770 0 1 {name=l89 lab=VREF}
C {lab_pin.sym} 1960 800 0 0 {name=l90 lab=enb}
C {lab_pin.sym} 2000 830 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2000 800 0 1 {name=l92 lab=VSS}
T {VREF to VSS when off} 2040 790 0 0 0.2 0.2 {}
C {capa.sym} 1980 960 0 0 {name=cw_vref_200um
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1980 930 0 0 {name=l93 lab=VREF}
C {lab_pin.sym} 1980 990 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP4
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
C {lab_pin.sym} 2420 30 0 1 {name=l95 lab=vm0}
C {lab_pin.sym} 2380 0 0 0 {name=l96 lab=enb}
C {lab_pin.sym} 2420 -30 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=l98 lab=VDD}
T {divider switch} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 160 0 0 {name=R4
W=0.35
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 130 0 0 {name=l99 lab=vm0}
C {lab_pin.sym} 2400 190 0 0 {name=l100 lab=VMID}
C {lab_pin.sym} 2380 160 0 0 {name=l101 lab=VSS}
T {about 10 k source for the HOLD charge} 2440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 320 0 0 {name=R5
W=0.35
L=19
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 290 0 0 {name=l102 lab=VMID}
C {lab_pin.sym} 2400 350 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2380 320 0 0 {name=l104 lab=VSS}
T {ratio sets 0.86 V at 1.8 V} 2440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 480 0 0 {name=MN9
W=50
L=8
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
C {lab_pin.sym} 2420 450 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2380 480 0 0 {name=l106 lab=VMID}
C {lab_pin.sym} 2420 510 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2420 480 0 1 {name=l108 lab=VSS}
T {MOS cap, ripple filter} 2460 470 0 0 0.2 0.2 {}
C {capa.sym} 2400 640 0 0 {name=cw_vmid_200um
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 610 0 0 {name=l109 lab=VMID}
C {lab_pin.sym} 2400 670 0 0 {name=l110 lab=VSS}
T {CTAT SHARE OF IB_VCO} 2900 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=MN30
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l111 lab=d30}
C {lab_pin.sym} 2880 0 0 0 {name=l112 lab=g30}
C {lab_pin.sym} 2920 30 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2920 0 0 1 {name=l114 lab=VSS}
T {weak inversion, Vgs falls 0.8 mV/K} 2945 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 160 0 0 {name=MN31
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
spiceprefix=X}
C {lab_pin.sym} 2920 130 0 1 {name=l115 lab=p30}
C {lab_pin.sym} 2880 160 0 0 {name=l116 lab=d30}
C {lab_pin.sym} 2920 190 0 1 {name=l117 lab=g30}
C {lab_pin.sym} 2920 160 0 1 {name=l118 lab=VSS}
T {holds Vgs of MN30 across R30} 2945 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2900 320 0 0 {name=R30
L=12
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2900 290 0 1 {name=l119 lab=g30}
C {lab_pin.sym} 2900 350 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2880 320 0 0 {name=l121 lab=VSS}
T {89 k, xhigh poly has no TC to speak of} 2925 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=MP30
W=8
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
spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l123 lab=p30}
C {lab_pin.sym} 3220 30 0 1 {name=l124 lab=p30}
C {lab_pin.sym} 3220 0 0 1 {name=l125 lab=VDD}
T {Vgs/R, about 6 uA} 3245 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 160 0 0 {name=MP31
W=8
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
spiceprefix=X}
C {lab_pin.sym} 3220 130 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 3180 160 0 0 {name=l127 lab=p30}
C {lab_pin.sym} 3220 190 0 1 {name=l128 lab=d30}
C {lab_pin.sym} 3220 160 0 1 {name=l129 lab=VDD}
T {1:1 into MN30} 3245 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 320 0 0 {name=MP32
W=8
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
spiceprefix=X}
C {lab_pin.sym} 3220 290 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 3180 320 0 0 {name=l131 lab=p30}
C {lab_pin.sym} 3220 350 0 1 {name=l132 lab=n32}
C {lab_pin.sym} 3220 320 0 1 {name=l133 lab=VDD}
T {1:1 out} 3245 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MN32
W=8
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
spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l134 lab=n32}
C {lab_pin.sym} 3480 0 0 0 {name=l135 lab=n32}
C {lab_pin.sym} 3520 30 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 3520 0 0 1 {name=l137 lab=VSS}
T {sink diode} 3545 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 160 0 0 {name=MN33
W=3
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
spiceprefix=X}
C {lab_pin.sym} 3520 130 0 1 {name=l138 lab=IB_VCO}
C {lab_pin.sym} 3480 160 0 0 {name=l139 lab=n32}
C {lab_pin.sym} 3520 190 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 3520 160 0 1 {name=l141 lab=VSS}
T {CTAT share of IB_VCO} 3545 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 320 0 0 {name=MP33
W=0.42
L=16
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
C {lab_pin.sym} 3520 290 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 3480 320 0 0 {name=l143 lab=enb}
C {lab_pin.sym} 3520 350 0 1 {name=l144 lab=d30}
C {lab_pin.sym} 3520 320 0 1 {name=l145 lab=VDD}
T {weak start-up pull-up, under 1 uA} 3545 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 480 0 0 {name=MN34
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
spiceprefix=X}
C {lab_pin.sym} 3520 450 0 1 {name=l146 lab=d30}
C {lab_pin.sym} 3480 480 0 0 {name=l147 lab=enb}
C {lab_pin.sym} 3520 510 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 3520 480 0 1 {name=l149 lab=VSS}
T {holds the loop off when disabled} 3545 460 0 0 0.2 0.2 {}
C {capa.sym} 3200 560 0 0 {name=cw_p30_40um
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3200 530 0 0 {name=l150 lab=p30}
C {lab_pin.sym} 3200 590 0 0 {name=l151 lab=VSS}
C {capa.sym} 3300 560 0 0 {name=cw_n32_40um
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3300 530 0 0 {name=l152 lab=n32}
C {lab_pin.sym} 3300 590 0 0 {name=l153 lab=VSS}
T {PUMP REFERENCE} 3900 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 0 0 0 {name=MP40
W=16
L=4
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
C {lab_pin.sym} 3920 30 0 1 {name=l154 lab=qa}
C {lab_pin.sym} 3880 0 0 0 {name=l155 lab=pg}
C {lab_pin.sym} 3920 -30 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 3920 0 0 1 {name=l157 lab=VDD}
T {lvt keeps pg clear of the OTA at 1.71 V, long for 1/f} 3945 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 160 0 0 {name=MP41
W=16
L=4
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
C {lab_pin.sym} 3920 190 0 1 {name=l158 lab=ra}
C {lab_pin.sym} 3880 160 0 0 {name=l159 lab=pg}
C {lab_pin.sym} 3920 130 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 3920 160 0 1 {name=l161 lab=VDD}
T {copy of MP40} 3945 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 320 0 0 {name=MP42
W=16
L=4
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
C {lab_pin.sym} 3920 350 0 1 {name=l162 lab=ncp}
C {lab_pin.sym} 3880 320 0 0 {name=l163 lab=pg}
C {lab_pin.sym} 3920 290 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 3920 320 0 1 {name=l165 lab=VDD}
T {copy of MP40} 3945 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3900 480 0 0 {name=Q40
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 3920 450 0 1 {name=l166 lab=qa}
C {lab_pin.sym} 3880 480 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 3920 510 0 1 {name=l168 lab=VSS}
T {one emitter} 3945 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3900 640 0 0 {name=R40
W=1.41
L=26.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 3900 610 0 0 {name=l169 lab=ra}
C {lab_pin.sym} 3900 670 0 0 {name=l170 lab=qb}
C {lab_pin.sym} 3880 640 0 0 {name=l171 lab=VSS}
T {same type and width as R1 of sq_lf, so Icp x R1 holds over the resistor corner; 6.4 kOhm for 8.4 uA at tt} 3945 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 4200 480 0 0 {name=Q41
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 4220 450 0 1 {name=l172 lab=qb}
C {lab_pin.sym} 4180 480 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 4220 510 0 1 {name=l174 lab=VSS}
T {eight emitters, VT ln 8 over R40} 4245 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 4350 480 0 0 {name=Q42
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 4370 450 0 1 {name=l175 lab=qb}
C {lab_pin.sym} 4330 480 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 4370 510 0 1 {name=l177 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 4500 480 0 0 {name=Q43
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 4520 450 0 1 {name=l178 lab=qb}
C {lab_pin.sym} 4480 480 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 4520 510 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 4650 480 0 0 {name=Q44
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 4670 450 0 1 {name=l181 lab=qb}
C {lab_pin.sym} 4630 480 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 4670 510 0 1 {name=l183 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 4200 640 0 0 {name=Q45
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 4220 610 0 1 {name=l184 lab=qb}
C {lab_pin.sym} 4180 640 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 4220 670 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 4350 640 0 0 {name=Q46
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 4370 610 0 1 {name=l187 lab=qb}
C {lab_pin.sym} 4330 640 0 0 {name=l188 lab=VSS}
C {lab_pin.sym} 4370 670 0 1 {name=l189 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 4500 640 0 0 {name=Q47
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 4520 610 0 1 {name=l190 lab=qb}
C {lab_pin.sym} 4480 640 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 4520 670 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 4650 640 0 0 {name=Q48
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 4670 610 0 1 {name=l193 lab=qb}
C {lab_pin.sym} 4630 640 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 4670 670 0 1 {name=l195 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 800 0 0 {name=C40 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 770 0 1 {name=l196 lab=pg}
C {lab_pin.sym} 3900 830 0 1 {name=l197 lab=VDD}
T {dominant pole of the OTA loop} 3940 800 0 0 0.2 0.2 {}
C {capa.sym} 3900 960 0 0 {name=cw_pg_60um
value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3900 930 0 1 {name=l198 lab=pg}
C {lab_pin.sym} 3900 990 0 1 {name=l199 lab=VSS}
T {PUMP REFERENCE OTA AND SINK} 4900 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 0 0 0 {name=MN43
W=2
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
C {lab_pin.sym} 4920 30 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 4880 0 0 0 {name=l201 lab=nb}
C {lab_pin.sym} 4920 -30 0 1 {name=l202 lab=ta}
C {lab_pin.sym} 4920 0 0 1 {name=l203 lab=VSS}
T {tail from the beta multiplier, about 2 uA} 4945 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 160 0 0 {name=MN44
W=16
L=2
nf=1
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
C {lab_pin.sym} 4920 190 0 1 {name=l204 lab=ta}
C {lab_pin.sym} 4880 160 0 0 {name=l205 lab=qa}
C {lab_pin.sym} 4920 130 0 1 {name=l206 lab=pg}
C {lab_pin.sym} 4920 160 0 1 {name=l207 lab=VSS}
T {lvt pair in weak inversion, inputs at VBE} 4945 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 320 0 0 {name=MN45
W=16
L=2
nf=1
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
C {lab_pin.sym} 4920 350 0 1 {name=l208 lab=ta}
C {lab_pin.sym} 4880 320 0 0 {name=l209 lab=ra}
C {lab_pin.sym} 4920 290 0 1 {name=l210 lab=om}
C {lab_pin.sym} 4920 320 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 480 0 0 {name=MP44
W=2
L=4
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
C {lab_pin.sym} 4920 510 0 1 {name=l212 lab=pg}
C {lab_pin.sym} 4880 480 0 0 {name=l213 lab=om}
C {lab_pin.sym} 4920 450 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 4920 480 0 1 {name=l215 lab=VDD}
T {MP40's current density, so om sits at pg} 4945 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 640 0 0 {name=MP45
W=2
L=4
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
C {lab_pin.sym} 4920 670 0 1 {name=l216 lab=om}
C {lab_pin.sym} 4880 640 0 0 {name=l217 lab=om}
C {lab_pin.sym} 4920 610 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 4920 640 0 1 {name=l219 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5300 0 0 0 {name=MN46
W=8
L=4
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
C {lab_pin.sym} 5320 30 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 5280 0 0 0 {name=l221 lab=ncp}
C {lab_pin.sym} 5320 -30 0 1 {name=l222 lab=ncp}
C {lab_pin.sym} 5320 0 0 1 {name=l223 lab=VSS}
T {sink diode} 5345 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 160 0 0 {name=MN47
W=8
L=4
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
C {lab_pin.sym} 5320 190 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 5280 160 0 0 {name=l225 lab=ncp}
C {lab_pin.sym} 5320 130 0 1 {name=l226 lab=IB_CP}
C {lab_pin.sym} 5320 160 0 1 {name=l227 lab=VSS}
T {PTAT, 10 uA at tt and 27 C} 5345 140 0 0 0.2 0.2 {}
C {capa.sym} 5300 320 0 0 {name=cw_ncp_40um
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5300 290 0 1 {name=l228 lab=ncp}
C {lab_pin.sym} 5300 350 0 1 {name=l229 lab=VSS}
T {PUMP REFERENCE START-UP} 5800 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 0 0 0 {name=MP48
W=0.42
L=16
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
C {lab_pin.sym} 5820 30 0 1 {name=l230 lab=stp}
C {lab_pin.sym} 5780 0 0 0 {name=l231 lab=enb}
C {lab_pin.sym} 5820 -30 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} 5820 0 0 1 {name=l233 lab=VDD}
T {weak pull-up, under 1 uA} 5845 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 160 0 0 {name=MN48
W=2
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
C {lab_pin.sym} 5820 190 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 5780 160 0 0 {name=l235 lab=ncp}
C {lab_pin.sym} 5820 130 0 1 {name=l236 lab=stp}
C {lab_pin.sym} 5820 160 0 1 {name=l237 lab=VSS}
T {pulls stp low once the core runs} 5845 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 320 0 0 {name=MN49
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5820 350 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 5780 320 0 0 {name=l239 lab=stp}
C {lab_pin.sym} 5820 290 0 1 {name=l240 lab=pg}
C {lab_pin.sym} 5820 320 0 1 {name=l241 lab=VSS}
T {kicks pg down from the zero state} 5845 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 480 0 0 {name=MN50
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
C {lab_pin.sym} 5820 510 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 5780 480 0 0 {name=l243 lab=enb}
C {lab_pin.sym} 5820 450 0 1 {name=l244 lab=stp}
C {lab_pin.sym} 5820 480 0 1 {name=l245 lab=VSS}
T {stp low when off} 5845 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 640 0 0 {name=MP49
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
C {lab_pin.sym} 5820 670 0 1 {name=l246 lab=pg}
C {lab_pin.sym} 5780 640 0 0 {name=l247 lab=EN}
C {lab_pin.sym} 5820 610 0 1 {name=l248 lab=VDD}
C {lab_pin.sym} 5820 640 0 1 {name=l249 lab=VDD}
T {pg to VDD when off} 5845 620 0 0 0.2 0.2 {}
