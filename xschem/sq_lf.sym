v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VCTRL dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=VSS dir=inout}
T {@symname} 0 -45 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 35 0 0 0.2 0.2 {hcenter=true}
T {VCTRL} -35 -15 0 0 0.15 0.15 {}
T {VSS} -35 5 0 0 0.15 0.15 {}
