v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -60 10 -50 20 {}
L 4 -50 20 -60 30 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 -20 80 -20 {}
L 7 60 20 80 20 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=QB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {D} -55 -26 0 0 0.2 0.2 {}
T {CLK} -45 14 0 0 0.2 0.2 {}
T {Q} 55 -26 0 1 0.2 0.2 {}
T {QB} 55 14 0 1 0.2 0.2 {}
T {VDD} 4 -56 0 0 0.2 0.2 {}
T {VSS} 4 44 0 0 0.2 0.2 {}
T {@symname} -55 -85 0 0 0.2 0.2 {}
T {@name} 65 -85 0 0 0.2 0.2 {}
