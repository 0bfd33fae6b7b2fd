v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VREF dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=IB dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=VREG dir=out}
L 4 -80 -40 -60 -40 {}
T {VDD} -55 -45 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {VSS} -55 -25 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {EN} -55 -5 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {VREF} -55 15 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {IB} -55 35 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {VREG} 55 -45 0 1 0.15 0.15 {}
T {@symname} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
