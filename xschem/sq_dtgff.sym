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
L 4 -50 180 50 180 {}
L 4 -50 -20 -50 180 {}
L 4 50 -20 50 180 {}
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
B 5 -72.5 57.5 -67.5 62.5 {name=CKB dir=in}
T {CKB} -45 54 0 0 0.15 0.15 {}
L 4 -70 80 -50 80 {}
B 5 -72.5 77.5 -67.5 82.5 {name=RSTB dir=in}
T {RSTB} -45 74 0 0 0.15 0.15 {}
L 4 -70 100 -50 100 {}
B 5 -72.5 97.5 -67.5 102.5 {name=D dir=in}
T {D} -45 94 0 0 0.15 0.15 {}
L 4 -70 120 -50 120 {}
B 5 -72.5 117.5 -67.5 122.5 {name=DX dir=in}
T {DX} -45 114 0 0 0.15 0.15 {}
L 4 50 140 70 140 {}
B 5 67.5 137.5 72.5 142.5 {name=QT dir=out}
T {QT} 45 134 0 1 0.15 0.15 {}
L 4 50 160 70 160 {}
B 5 67.5 157.5 72.5 162.5 {name=QC dir=out}
T {QC} 45 154 0 1 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
