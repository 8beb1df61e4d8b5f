v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 40 -70 40 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=INP dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=INN dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=CLK dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=Q dir=out}
B 5 87.5 17.5 92.5 22.5 {name=QB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {INP} -65 -46 0 0 0.2 0.2 {}
T {INN} -65 -26 0 0 0.2 0.2 {}
T {CLK} -65 34 0 0 0.2 0.2 {}
T {Q} 65 -26 0 1 0.2 0.2 {}
T {QB} 65 14 0 1 0.2 0.2 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.2 0.2 {}
T {@name} 75 -80 0 0 0.2 0.2 {}
