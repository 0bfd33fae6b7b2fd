v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VREG dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=OSC dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=CK dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=CKB dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=CKFB dir=out}
T {@symname} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
T {VDD} -75 -65 0 0 0.15 0.15 {}
T {VREG} -75 -45 0 0 0.15 0.15 {}
T {VSS} -75 -25 0 0 0.15 0.15 {}
T {OSC} -75 -5 0 0 0.15 0.15 {}
T {CK} 75 -65 0 1 0.15 0.15 {}
T {CKB} 75 -45 0 1 0.15 0.15 {}
T {CKFB} 75 -25 0 1 0.15 0.15 {}
