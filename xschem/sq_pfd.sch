v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p_REF lab=REF}
C {ipin.sym} -300 -280 0 0 {name=p_FB lab=FB}
C {ipin.sym} -300 -240 0 0 {name=p_EN lab=EN}
C {opin.sym} -300 -200 0 0 {name=p_UP lab=UP}
C {opin.sym} -300 -160 0 0 {name=p_UPB lab=UPB}
C {opin.sym} -300 -120 0 0 {name=p_DN lab=DN}
C {opin.sym} -300 -80 0 0 {name=p_DNB lab=DNB}
T {FLIP-FLOPS AND RESET} 0 -480 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 -300 0 0 {name=xffu
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {lab_pin.sym} -90 -320 0 0 {name=l1 lab=REF}
C {lab_pin.sym} -90 -300 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -90 -280 0 0 {name=l3 lab=RB}
C {lab_pin.sym} 90 -320 0 1 {name=l4 lab=QU}
T {D tied high} -60 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 -300 0 0 {name=xffd
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {lab_pin.sym} 310 -320 0 0 {name=l5 lab=FB}
C {lab_pin.sym} 310 -300 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 310 -280 0 0 {name=l7 lab=RB}
C {lab_pin.sym} 490 -320 0 1 {name=l8 lab=QD}
T {D tied high} 340 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 -100 0 0 {name=xrst
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {lab_pin.sym} -60 -120 0 0 {name=l9 lab=QU}
C {lab_pin.sym} -60 -80 0 0 {name=l10 lab=QD}
C {lab_pin.sym} 60 -100 0 1 {name=l11 lab=RN0}
C {sky130_stdcells/and2_1.sym} 400 -100 0 0 {name=xen
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {lab_pin.sym} 340 -120 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 340 -80 0 0 {name=l13 lab=RN0}
C {lab_pin.sym} 460 -100 0 1 {name=l14 lab=RB}
T {EN low holds both flip-flops in reset} 340 -60 0 0 0.2 0.2 {}
T {COMPLEMENTARY DRIVERS} 0 80 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 200 0 0 {name=xiu1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {lab_pin.sym} -40 200 0 0 {name=l15 lab=QU}
C {lab_pin.sym} 40 200 0 1 {name=l16 lab=QUN}
C {sky130_stdcells/inv_2.sym} 400 200 0 0 {name=xiu2
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {lab_pin.sym} 360 200 0 0 {name=l17 lab=QUN}
C {lab_pin.sym} 440 200 0 1 {name=l18 lab=UP}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MTUN
W=0.65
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
C {lab_pin.sym} 820 170 0 1 {name=l19 lab=QUT}
C {lab_pin.sym} 780 200 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 820 230 0 1 {name=l21 lab=QU}
C {lab_pin.sym} 820 200 0 1 {name=l22 lab=VSS}
T {pass gate stands in for one inverter delay} 860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MTUP
W=0.65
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
C {lab_pin.sym} 1120 230 0 1 {name=l23 lab=QUT}
C {lab_pin.sym} 1080 200 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1120 170 0 1 {name=l25 lab=QU}
C {lab_pin.sym} 1120 200 0 1 {name=l26 lab=VDD}
C {sky130_stdcells/inv_2.sym} 1400 200 0 0 {name=xiu3
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {lab_pin.sym} 1360 200 0 0 {name=l27 lab=QUT}
C {lab_pin.sym} 1440 200 0 1 {name=l28 lab=UPB}
C {sky130_stdcells/inv_1.sym} 0 420 0 0 {name=xid1
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {lab_pin.sym} -40 420 0 0 {name=l29 lab=QD}
C {lab_pin.sym} 40 420 0 1 {name=l30 lab=QDN}
C {sky130_stdcells/inv_2.sym} 400 420 0 0 {name=xid2
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {lab_pin.sym} 360 420 0 0 {name=l31 lab=QDN}
C {lab_pin.sym} 440 420 0 1 {name=l32 lab=DN}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=MTDN
W=0.65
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
C {lab_pin.sym} 820 390 0 1 {name=l33 lab=QDT}
C {lab_pin.sym} 780 420 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 820 450 0 1 {name=l35 lab=QD}
C {lab_pin.sym} 820 420 0 1 {name=l36 lab=VSS}
T {pass gate stands in for one inverter delay} 860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 420 0 0 {name=MTDP
W=0.65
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
C {lab_pin.sym} 1120 450 0 1 {name=l37 lab=QDT}
C {lab_pin.sym} 1080 420 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1120 390 0 1 {name=l39 lab=QD}
C {lab_pin.sym} 1120 420 0 1 {name=l40 lab=VDD}
C {sky130_stdcells/inv_2.sym} 1400 420 0 0 {name=xid3
VGND=VSS
VNB=VSS
VPB=VDD
VPWR=VDD
prefix=sky130_fd_sc_hd__
}
C {lab_pin.sym} 1360 420 0 0 {name=l41 lab=QDT}
C {lab_pin.sym} 1440 420 0 1 {name=l42 lab=DNB}
C {capa.sym} 0 700 0 0 {name=cw_ref_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 670 0 1 {name=l43 lab=REF}
C {lab_pin.sym} 0 730 0 1 {name=l44 lab=VSS}
C {capa.sym} 300 700 0 0 {name=cw_fb_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 300 670 0 1 {name=l45 lab=FB}
C {lab_pin.sym} 300 730 0 1 {name=l46 lab=VSS}
C {capa.sym} 600 700 0 0 {name=cw_en_30um
value=3.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 670 0 1 {name=l47 lab=EN}
C {lab_pin.sym} 600 730 0 1 {name=l48 lab=VSS}
C {capa.sym} 900 700 0 0 {name=cw_rb_25um
value=2.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 900 670 0 1 {name=l49 lab=RB}
C {lab_pin.sym} 900 730 0 1 {name=l50 lab=VSS}
C {capa.sym} 1200 700 0 0 {name=cw_qu_15um
value=1.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 670 0 1 {name=l51 lab=QU}
C {lab_pin.sym} 1200 730 0 1 {name=l52 lab=VSS}
C {capa.sym} 1500 700 0 0 {name=cw_qd_15um
value=1.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1500 670 0 1 {name=l53 lab=QD}
C {lab_pin.sym} 1500 730 0 1 {name=l54 lab=VSS}
C {capa.sym} 1800 700 0 0 {name=cw_up_40um
value=4.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1800 670 0 1 {name=l55 lab=UP}
C {lab_pin.sym} 1800 730 0 1 {name=l56 lab=VSS}
C {capa.sym} 2100 700 0 0 {name=cw_upb_40um
value=4.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 670 0 1 {name=l57 lab=UPB}
C {lab_pin.sym} 2100 730 0 1 {name=l58 lab=VSS}
C {capa.sym} 2400 700 0 0 {name=cw_dn_40um
value=4.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 670 0 1 {name=l59 lab=DN}
C {lab_pin.sym} 2400 730 0 1 {name=l60 lab=VSS}
C {capa.sym} 2700 700 0 0 {name=cw_dnb_40um
value=4.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2700 670 0 1 {name=l61 lab=DNB}
C {lab_pin.sym} 2700 730 0 1 {name=l62 lab=VSS}
