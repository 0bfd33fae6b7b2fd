v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDD dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=EN dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=IB_CP dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=IB_LDO dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=IB_VCO dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=VREF dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=VMID dir=out}
L 4 -80 -50 -60 -50 {}
T {VDD} -55 -55 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
T {VSS} -55 -35 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {EN} -55 -15 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
T {IB_CP} -55 5 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {IB_LDO} -55 25 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {IB_VCO} -55 45 0 0 0.15 0.15 {}
L 4 60 -50 80 -50 {}
T {VREF} 55 -55 0 1 0.15 0.15 {}
L 4 60 -30 80 -30 {}
T {VMID} 55 -35 0 1 0.15 0.15 {}
T {@symname} 0 -85 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
