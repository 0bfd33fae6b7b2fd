v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=VCTRL}
C {iopin.sym} -200 -160 0 1 {name=p2 lab=VSS}
T {ZERO RESISTOR} -20 -300 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -170 0 0 {name=R1
L=21.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -200 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 -140 0 0 {name=l2 lab=zero}
C {lab_pin.sym} -20 -170 0 0 {name=l3 lab=VSS}
T {5.16 kOhm, 230 Ohm/um plus 280 Ohm of ends} 30 -190 0 0 0.2 0.2 {}
T {INTEGRATING CAPACITOR C1} 200 -300 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -170 0 0 {name=C1a model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -200 0 0 {name=l10 lab=zero}
C {lab_pin.sym} 220 -140 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -170 0 0 {name=C1b model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -200 0 0 {name=l12 lab=zero}
C {lab_pin.sym} 300 -140 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -170 0 0 {name=C1c model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=zero}
C {lab_pin.sym} 380 -140 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -170 0 0 {name=C1d model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -200 0 0 {name=l16 lab=zero}
C {lab_pin.sym} 460 -140 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -170 0 0 {name=C1e model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -200 0 0 {name=l18 lab=zero}
C {lab_pin.sym} 540 -140 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -170 0 0 {name=C1f model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=zero}
C {lab_pin.sym} 620 -140 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -170 0 0 {name=C1g model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -200 0 0 {name=l22 lab=zero}
C {lab_pin.sym} 700 -140 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -170 0 0 {name=C1h model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l24 lab=zero}
C {lab_pin.sym} 780 -140 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -170 0 0 {name=C1i model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 -200 0 0 {name=l26 lab=zero}
C {lab_pin.sym} 860 -140 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -170 0 0 {name=C1j model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 -200 0 0 {name=l28 lab=zero}
C {lab_pin.sym} 940 -140 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -170 0 0 {name=C1k model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 -200 0 0 {name=l30 lab=zero}
C {lab_pin.sym} 1020 -140 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -170 0 0 {name=C1l model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -200 0 0 {name=l32 lab=zero}
C {lab_pin.sym} 1100 -140 0 0 {name=l33 lab=VSS}
T {12 x 7.24 pF = 86.9 pF of 60 um units, zero at 355 kHz} 220 -110 0 0 0.2 0.2 {}
T {RIPPLE CAPACITOR C2} 1260 -300 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -170 0 0 {name=C2 model=cap_mim_m3_1 W=43 L=43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 0 {name=l50 lab=VCTRL}
C {lab_pin.sym} 1280 -140 0 0 {name=l51 lab=VSS}
T {3.7 pF, pole near 8.6 MHz for the margin over temperature} 1310 -190 0 0 0.2 0.2 {}
T {WIRES} 1460 -300 0 0 0.35 0.35 {}
C {capa.sym} 1480 -170 0 0 {name=cw_vctrl_60um value=6f}
C {lab_pin.sym} 1480 -200 0 0 {name=l52 lab=VCTRL}
C {lab_pin.sym} 1480 -140 0 0 {name=l53 lab=VSS}
C {capa.sym} 1580 -170 0 0 {name=cw_zero_150um value=15f}
C {lab_pin.sym} 1580 -200 0 0 {name=l54 lab=zero}
C {lab_pin.sym} 1580 -140 0 0 {name=l55 lab=VSS}
