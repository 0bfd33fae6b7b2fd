v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p_REF lab=REF}
C {ipin.sym} -400 -280 0 0 {name=p_FB lab=FB}
C {ipin.sym} -400 -240 0 0 {name=p_EN lab=EN}
C {opin.sym} -400 -200 0 0 {name=p_UP lab=UP}
C {opin.sym} -400 -160 0 0 {name=p_UPB lab=UPB}
C {opin.sym} -400 -120 0 0 {name=p_DN lab=DN}
C {opin.sym} -400 -80 0 0 {name=p_DNB lab=DNB}
T {UP FLIP-FLOP} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MUP_ARM_RESET_P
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
spiceprefix=X
}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=UP_ARM_STACK}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=RESET}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {at VDD, keeps stack charge off ARM} -40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -200 0 0 {name=MUP_ARM_CLOCK_P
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
spiceprefix=X
}
C {lab_pin.sym} 440 -170 0 1 {name=l5 lab=UP_ARM}
C {lab_pin.sym} 400 -200 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 440 -230 0 1 {name=l7 lab=UP_ARM_STACK}
C {lab_pin.sym} 440 -200 0 1 {name=l8 lab=VDD}
T {min, arms while the clock is low} 380 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -200 0 0 {name=MUP_ARM_RESET_N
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
C {lab_pin.sym} 860 -230 0 1 {name=l9 lab=UP_ARM}
C {lab_pin.sym} 820 -200 0 0 {name=l10 lab=RESET}
C {lab_pin.sym} 860 -170 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 -200 0 1 {name=l12 lab=VSS}
T {min} 800 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -200 0 0 {name=MUP_SET_P
W=1.68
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
C {lab_pin.sym} 1280 -170 0 1 {name=l13 lab=UP_SETB}
C {lab_pin.sym} 1240 -200 0 0 {name=l14 lab=UP_ARM}
C {lab_pin.sym} 1280 -230 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1280 -200 0 1 {name=l16 lab=VDD}
T {fast edge ends both pulses alike} 1220 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 0 {name=MUP_SET_CLOCK_N
W=1.68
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
C {lab_pin.sym} 1700 -230 0 1 {name=l17 lab=UP_SETB}
C {lab_pin.sym} 1660 -200 0 0 {name=l18 lab=REF}
C {lab_pin.sym} 1700 -170 0 1 {name=l19 lab=UP_SET_STACK}
C {lab_pin.sym} 1700 -200 0 1 {name=l20 lab=VSS}
T {clock next to the output node} 1640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=MUP_SET_ARM_N
W=1.68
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
C {lab_pin.sym} 2120 -230 0 1 {name=l21 lab=UP_SET_STACK}
C {lab_pin.sym} 2080 -200 0 0 {name=l22 lab=UP_ARM}
C {lab_pin.sym} 2120 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 -200 0 1 {name=l24 lab=VSS}
T {wide, settles before the reset} 2060 -140 0 0 0.2 0.2 {}
T {UP DRIVERS} 0 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MUP_COPY_P
W=1.0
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
C {lab_pin.sym} 20 130 0 1 {name=l25 lab=UP_SET}
C {lab_pin.sym} -20 100 0 0 {name=l26 lab=UP_SETB}
C {lab_pin.sym} 20 70 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l28 lab=VDD}
T {with the resistor, aligns the edges} -40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=MUP_COPY_N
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
C {lab_pin.sym} 440 70 0 1 {name=l29 lab=UP_SET}
C {lab_pin.sym} 400 100 0 0 {name=l30 lab=UP_SETB}
C {lab_pin.sym} 440 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 440 100 0 1 {name=l32 lab=VSS}
T {min} 380 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 100 0 0 {name=RUP_DELAY
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 70 0 1 {name=l33 lab=UP_SETB}
C {lab_pin.sym} 840 130 0 1 {name=l34 lab=UP_SETB_DELAY}
C {lab_pin.sym} 820 100 0 0 {name=l35 lab=VSS}
T {about 11 kOhm, one inverter delay} 800 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 100 0 0 {name=MUP_DRIVE_P
W=2.2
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
C {lab_pin.sym} 1280 130 0 1 {name=l36 lab=UP}
C {lab_pin.sym} 1240 100 0 0 {name=l37 lab=UP_SETB_DELAY}
C {lab_pin.sym} 1280 70 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1280 100 0 1 {name=l39 lab=VDD}
T {P/N 2.6 for equal edges} 1220 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=MUP_DRIVE_N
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
spiceprefix=X
}
C {lab_pin.sym} 1700 70 0 1 {name=l40 lab=UP}
C {lab_pin.sym} 1660 100 0 0 {name=l41 lab=UP_SETB_DELAY}
C {lab_pin.sym} 1700 130 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1700 100 0 1 {name=l43 lab=VSS}
T {drives up to 15 fF} 1640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MUPB_DRIVE_P
W=2.2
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
C {lab_pin.sym} 2120 130 0 1 {name=l44 lab=UPB}
C {lab_pin.sym} 2080 100 0 0 {name=l45 lab=UP_SET}
C {lab_pin.sym} 2120 70 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 2120 100 0 1 {name=l47 lab=VDD}
T {same as the true driver} 2060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 100 0 0 {name=MUPB_DRIVE_N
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
spiceprefix=X
}
C {lab_pin.sym} 2540 70 0 1 {name=l48 lab=UPB}
C {lab_pin.sym} 2500 100 0 0 {name=l49 lab=UP_SET}
C {lab_pin.sym} 2540 130 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2540 100 0 1 {name=l51 lab=VSS}
T {drives up to 15 fF} 2480 160 0 0 0.2 0.2 {}
T {DN FLIP-FLOP} 0 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MDN_ARM_RESET_P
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
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l52 lab=DN_ARM_STACK}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=RESET}
C {lab_pin.sym} 20 570 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l55 lab=VDD}
T {at VDD, keeps stack charge off ARM} -40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=MDN_ARM_CLOCK_P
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
spiceprefix=X
}
C {lab_pin.sym} 440 630 0 1 {name=l56 lab=DN_ARM}
C {lab_pin.sym} 400 600 0 0 {name=l57 lab=FB}
C {lab_pin.sym} 440 570 0 1 {name=l58 lab=DN_ARM_STACK}
C {lab_pin.sym} 440 600 0 1 {name=l59 lab=VDD}
T {min, arms while the clock is low} 380 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=MDN_ARM_RESET_N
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
C {lab_pin.sym} 860 570 0 1 {name=l60 lab=DN_ARM}
C {lab_pin.sym} 820 600 0 0 {name=l61 lab=RESET}
C {lab_pin.sym} 860 630 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 860 600 0 1 {name=l63 lab=VSS}
T {min} 800 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 600 0 0 {name=MDN_SET_P
W=1.68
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
C {lab_pin.sym} 1280 630 0 1 {name=l64 lab=DN_SETB}
C {lab_pin.sym} 1240 600 0 0 {name=l65 lab=DN_ARM}
C {lab_pin.sym} 1280 570 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1280 600 0 1 {name=l67 lab=VDD}
T {fast edge ends both pulses alike} 1220 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=MDN_SET_CLOCK_N
W=1.68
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
C {lab_pin.sym} 1700 570 0 1 {name=l68 lab=DN_SETB}
C {lab_pin.sym} 1660 600 0 0 {name=l69 lab=FB}
C {lab_pin.sym} 1700 630 0 1 {name=l70 lab=DN_SET_STACK}
C {lab_pin.sym} 1700 600 0 1 {name=l71 lab=VSS}
T {clock next to the output node} 1640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MDN_SET_ARM_N
W=1.68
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
C {lab_pin.sym} 2120 570 0 1 {name=l72 lab=DN_SET_STACK}
C {lab_pin.sym} 2080 600 0 0 {name=l73 lab=DN_ARM}
C {lab_pin.sym} 2120 630 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l75 lab=VSS}
T {wide, settles before the reset} 2060 660 0 0 0.2 0.2 {}
T {DN DRIVERS} 0 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MDN_COPY_P
W=1.0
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
C {lab_pin.sym} 20 930 0 1 {name=l76 lab=DN_SET}
C {lab_pin.sym} -20 900 0 0 {name=l77 lab=DN_SETB}
C {lab_pin.sym} 20 870 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l79 lab=VDD}
T {with the resistor, aligns the edges} -40 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 900 0 0 {name=MDN_COPY_N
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
C {lab_pin.sym} 440 870 0 1 {name=l80 lab=DN_SET}
C {lab_pin.sym} 400 900 0 0 {name=l81 lab=DN_SETB}
C {lab_pin.sym} 440 930 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 440 900 0 1 {name=l83 lab=VSS}
T {min} 380 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 900 0 0 {name=RDN_DELAY
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 870 0 1 {name=l84 lab=DN_SETB}
C {lab_pin.sym} 840 930 0 1 {name=l85 lab=DN_SETB_DELAY}
C {lab_pin.sym} 820 900 0 0 {name=l86 lab=VSS}
T {about 11 kOhm, one inverter delay} 800 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 900 0 0 {name=MDN_DRIVE_P
W=2.2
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
C {lab_pin.sym} 1280 930 0 1 {name=l87 lab=DN}
C {lab_pin.sym} 1240 900 0 0 {name=l88 lab=DN_SETB_DELAY}
C {lab_pin.sym} 1280 870 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1280 900 0 1 {name=l90 lab=VDD}
T {P/N 2.6 for equal edges} 1220 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 900 0 0 {name=MDN_DRIVE_N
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
spiceprefix=X
}
C {lab_pin.sym} 1700 870 0 1 {name=l91 lab=DN}
C {lab_pin.sym} 1660 900 0 0 {name=l92 lab=DN_SETB_DELAY}
C {lab_pin.sym} 1700 930 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1700 900 0 1 {name=l94 lab=VSS}
T {drives up to 15 fF} 1640 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MDNB_DRIVE_P
W=2.2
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
C {lab_pin.sym} 2120 930 0 1 {name=l95 lab=DNB}
C {lab_pin.sym} 2080 900 0 0 {name=l96 lab=DN_SET}
C {lab_pin.sym} 2120 870 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2120 900 0 1 {name=l98 lab=VDD}
T {same as the true driver} 2060 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 900 0 0 {name=MDNB_DRIVE_N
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
spiceprefix=X
}
C {lab_pin.sym} 2540 870 0 1 {name=l99 lab=DNB}
C {lab_pin.sym} 2500 900 0 0 {name=l100 lab=DN_SET}
C {lab_pin.sym} 2540 930 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 2540 900 0 1 {name=l102 lab=VSS}
T {drives up to 15 fF} 2480 960 0 0 0.2 0.2 {}
T {RESET} 0 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MRESET_UP_P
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
spiceprefix=X
}
C {lab_pin.sym} 20 1430 0 1 {name=l103 lab=RESET_STACK_P}
C {lab_pin.sym} -20 1400 0 0 {name=l104 lab=UP_SETB}
C {lab_pin.sym} 20 1370 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 20 1400 0 1 {name=l106 lab=VDD}
T {min series pair sets the 420 ps pulse} -40 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1400 0 0 {name=MRESET_DN_P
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
spiceprefix=X
}
C {lab_pin.sym} 440 1430 0 1 {name=l107 lab=RESET}
C {lab_pin.sym} 400 1400 0 0 {name=l108 lab=DN_SETB}
C {lab_pin.sym} 440 1370 0 1 {name=l109 lab=RESET_STACK_P}
C {lab_pin.sym} 440 1400 0 1 {name=l110 lab=VDD}
T {pair with the one at VDD} 380 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1400 0 0 {name=MRESET_EN_P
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
spiceprefix=X
}
C {lab_pin.sym} 860 1430 0 1 {name=l111 lab=RESET}
C {lab_pin.sym} 820 1400 0 0 {name=l112 lab=EN}
C {lab_pin.sym} 860 1370 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 860 1400 0 1 {name=l114 lab=VDD}
T {EN low holds both in reset} 800 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1400 0 0 {name=MRESET_UP_N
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
C {lab_pin.sym} 1280 1370 0 1 {name=l115 lab=RESET}
C {lab_pin.sym} 1240 1400 0 0 {name=l116 lab=UP_SETB}
C {lab_pin.sym} 1280 1430 0 1 {name=l117 lab=RESET_STACK_N}
C {lab_pin.sym} 1280 1400 0 1 {name=l118 lab=VSS}
T {min} 1220 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1400 0 0 {name=MRESET_DN_N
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
C {lab_pin.sym} 1700 1370 0 1 {name=l119 lab=RESET}
C {lab_pin.sym} 1660 1400 0 0 {name=l120 lab=DN_SETB}
C {lab_pin.sym} 1700 1430 0 1 {name=l121 lab=RESET_STACK_N}
C {lab_pin.sym} 1700 1400 0 1 {name=l122 lab=VSS}
T {min} 1640 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=MRESET_EN_N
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
C {lab_pin.sym} 2120 1370 0 1 {name=l123 lab=RESET_STACK_N}
C {lab_pin.sym} 2080 1400 0 0 {name=l124 lab=EN}
C {lab_pin.sym} 2120 1430 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2120 1400 0 1 {name=l126 lab=VSS}
T {min} 2060 1460 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 1580 0 0 0.2 0.2 {}
C {capa.sym} 0 1700 0 0 {name=cw_ref_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1670 0 1 {name=l127 lab=REF}
C {lab_pin.sym} 0 1730 0 1 {name=l128 lab=VSS}
C {capa.sym} 420 1700 0 0 {name=cw_fb_20um
value=2.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 420 1670 0 1 {name=l129 lab=FB}
C {lab_pin.sym} 420 1730 0 1 {name=l130 lab=VSS}
C {capa.sym} 840 1700 0 0 {name=cw_en_30um
value=3.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 840 1670 0 1 {name=l131 lab=EN}
C {lab_pin.sym} 840 1730 0 1 {name=l132 lab=VSS}
C {capa.sym} 1260 1700 0 0 {name=cw_reset_25um
value=2.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1260 1670 0 1 {name=l133 lab=RESET}
C {lab_pin.sym} 1260 1730 0 1 {name=l134 lab=VSS}
C {capa.sym} 1680 1700 0 0 {name=cw_up_setb_15um
value=1.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1680 1670 0 1 {name=l135 lab=UP_SETB}
C {lab_pin.sym} 1680 1730 0 1 {name=l136 lab=VSS}
C {capa.sym} 2100 1700 0 0 {name=cw_dn_setb_15um
value=1.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 1670 0 1 {name=l137 lab=DN_SETB}
C {lab_pin.sym} 2100 1730 0 1 {name=l138 lab=VSS}
C {capa.sym} 2520 1700 0 0 {name=cw_up_40um
value=4.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2520 1670 0 1 {name=l139 lab=UP}
C {lab_pin.sym} 2520 1730 0 1 {name=l140 lab=VSS}
C {capa.sym} 2940 1700 0 0 {name=cw_upb_40um
value=4.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2940 1670 0 1 {name=l141 lab=UPB}
C {lab_pin.sym} 2940 1730 0 1 {name=l142 lab=VSS}
C {capa.sym} 3360 1700 0 0 {name=cw_dn_40um
value=4.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3360 1670 0 1 {name=l143 lab=DN}
C {lab_pin.sym} 3360 1730 0 1 {name=l144 lab=VSS}
C {capa.sym} 3780 1700 0 0 {name=cw_dnb_40um
value=4.0f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3780 1670 0 1 {name=l145 lab=DNB}
C {lab_pin.sym} 3780 1730 0 1 {name=l146 lab=VSS}
