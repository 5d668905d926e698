v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -65 -50 65 50 {}
B 5 82.5 -42.5 87.5 -37.5 {name=VDD
dir=inout}
L 4 85 -40 65 -40 {}
T {VDD} 60 -46 0 1 0.2 0.2 {}
B 5 82.5 -22.5 87.5 -17.5 {name=VSS
dir=inout}
L 4 85 -20 65 -20 {}
T {VSS} 60 -26 0 1 0.2 0.2 {}
B 5 -87.5 -42.5 -82.5 -37.5 {name=Y1
dir=in}
L 4 -85 -40 -65 -40 {}
T {Y1} -60 -46 0 0 0.2 0.2 {}
B 5 -87.5 -22.5 -82.5 -17.5 {name=Y2
dir=in}
L 4 -85 -20 -65 -20 {}
T {Y2} -60 -26 0 0 0.2 0.2 {}
B 5 -87.5 -2.5 -82.5 2.5 {name=Y3
dir=in}
L 4 -85 0 -65 0 {}
T {Y3} -60 -6 0 0 0.2 0.2 {}
B 5 82.5 -2.5 87.5 2.5 {name=X
dir=inout}
L 4 85 0 65 0 {}
T {X} 60 -6 0 1 0.2 0.2 {}
B 5 82.5 17.5 87.5 22.5 {name=Z
dir=out}
L 4 85 20 65 20 {}
T {Z} 60 14 0 1 0.2 0.2 {}
B 5 -87.5 17.5 -82.5 22.5 {name=IREF
dir=in}
L 4 -85 20 -65 20 {}
T {IREF} -60 14 0 0 0.2 0.2 {}
B 5 -87.5 37.5 -82.5 42.5 {name=IB
dir=in}
L 4 -85 40 -65 40 {}
T {IB} -60 34 0 0 0.2 0.2 {}
T {@symname} -65 -80 0 0 0.3 0.3 {}
T {@name} -65 55 0 0 0.2 0.2 {}
