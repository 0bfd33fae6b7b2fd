v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 -100 100 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VREG dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VCTRL dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IB dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=B5 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=B4 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=B3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=B2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=B1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=B0 dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=OSC dir=out}
T {@symname} 0 -135 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 125 0 0 0.2 0.2 {hcenter=true}
T {VREG} -75 -105 0 0 0.15 0.15 {}
T {VSS} -75 -85 0 0 0.15 0.15 {}
T {VCTRL} -75 -65 0 0 0.15 0.15 {}
T {IB} -75 -45 0 0 0.15 0.15 {}
T {B5} -75 -25 0 0 0.15 0.15 {}
T {B4} -75 -5 0 0 0.15 0.15 {}
T {B3} -75 15 0 0 0.15 0.15 {}
T {B2} -75 35 0 0 0.15 0.15 {}
T {B1} -75 55 0 0 0.15 0.15 {}
T {B0} -75 75 0 0 0.15 0.15 {}
T {OSC} 75 -105 0 1 0.15 0.15 {}
