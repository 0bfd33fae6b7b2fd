v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 120 -40 100 -40 {}
L 4 120 -20 100 -20 {}
L 4 120 0 100 0 {}
L 4 120 20 100 20 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VDD dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VSS dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=REF dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=FB dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=UP dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=UPB dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=DN dir=out}
B 5 117.5 17.5 122.5 22.5 {name=DNB dir=out}
T {@symname} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
T {VDD} -95 -45 0 0 0.15 0.15 {}
T {VSS} -95 -25 0 0 0.15 0.15 {}
T {REF} -95 -5 0 0 0.15 0.15 {}
T {FB} -95 15 0 0 0.15 0.15 {}
T {EN} -95 35 0 0 0.15 0.15 {}
T {UP} 95 -45 0 1 0.15 0.15 {}
T {UPB} 95 -25 0 1 0.15 0.15 {}
T {DN} 95 -5 0 1 0.15 0.15 {}
T {DNB} 95 15 0 1 0.15 0.15 {}
