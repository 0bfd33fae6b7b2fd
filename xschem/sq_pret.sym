v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -20 50 -20 {}
L 4 -50 120 50 120 {}
L 4 -50 -20 -50 120 {}
L 4 50 -20 50 120 {}
L 4 -70 0 -50 0 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=VDD dir=inout}
T {VDD} -45 -6 0 0 0.15 0.15 {}
L 4 -70 20 -50 20 {}
B 5 -72.5 17.5 -67.5 22.5 {name=VSS dir=inout}
T {VSS} -45 14 0 0 0.15 0.15 {}
L 4 -70 40 -50 40 {}
B 5 -72.5 37.5 -67.5 42.5 {name=CK dir=in}
T {CK} -45 34 0 0 0.15 0.15 {}
L 4 -70 60 -50 60 {}
B 5 -72.5 57.5 -67.5 62.5 {name=D2 dir=in}
T {D2} -45 54 0 0 0.15 0.15 {}
L 4 -70 80 -50 80 {}
B 5 -72.5 77.5 -67.5 82.5 {name=D1 dir=in}
T {D1} -45 74 0 0 0.15 0.15 {}
L 4 -70 100 -50 100 {}
B 5 -72.5 97.5 -67.5 102.5 {name=D0 dir=in}
T {D0} -45 94 0 0 0.15 0.15 {}
L 4 50 60 70 60 {}
B 5 67.5 57.5 72.5 62.5 {name=Q2 dir=out}
T {Q2} 45 54 0 1 0.15 0.15 {}
L 4 50 80 70 80 {}
B 5 67.5 77.5 72.5 82.5 {name=Q1 dir=out}
T {Q1} 45 74 0 1 0.15 0.15 {}
L 4 50 100 70 100 {}
B 5 67.5 97.5 72.5 102.5 {name=Q0 dir=out}
T {Q0} 45 94 0 1 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 125 0 0 0.2 0.2 {hcenter=true}
