v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 -100 150 100 150 {}
L 4 -100 -110 -100 150 {}
L 4 100 -110 100 150 {}
L 4 -120 -90 -100 -90 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 -120 90 -100 90 {}
L 4 -120 110 -100 110 {}
L 4 -120 130 -100 130 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=VDD dir=inout}
B 5 -122.5 -72.5 -117.5 -67.5 {name=VSS dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=UP dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=UPB dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=DN dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=DNB dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=IB dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=HOLD dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=VMID dir=inout}
B 5 -122.5 87.5 -117.5 92.5 {name=VCTRL dir=inout}
B 5 -122.5 107.5 -117.5 112.5 {name=PC1 dir=in}
B 5 -122.5 127.5 -117.5 132.5 {name=PC0 dir=in}
T {@symname} 0 -125 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 155 0 0 0.2 0.2 {hcenter=true}
T {VDD} -95 -95 0 0 0.15 0.15 {}
T {VSS} -95 -75 0 0 0.15 0.15 {}
T {UP} -95 -55 0 0 0.15 0.15 {}
T {UPB} -95 -35 0 0 0.15 0.15 {}
T {DN} -95 -15 0 0 0.15 0.15 {}
T {DNB} -95 5 0 0 0.15 0.15 {}
T {IB} -95 25 0 0 0.15 0.15 {}
T {HOLD} -95 45 0 0 0.15 0.15 {}
T {VMID} -95 65 0 0 0.15 0.15 {}
T {VCTRL} -95 85 0 0 0.15 0.15 {}
T {PC1} -95 105 0 0 0.15 0.15 {}
T {PC0} -95 125 0 0 0.15 0.15 {}
