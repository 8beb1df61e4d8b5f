v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -240 80 -240 {}
L 4 80 -240 80 240 {}
L 4 80 240 -80 240 {}
L 4 -80 240 -80 -240 {}
L 7 -100 -200 -80 -200 {}
L 7 -100 -160 -80 -160 {}
L 7 80 -220 100 -220 {}
L 7 80 -200 100 -200 {}
L 7 80 -180 100 -180 {}
L 7 80 -160 100 -160 {}
L 7 80 -140 100 -140 {}
L 7 80 -120 100 -120 {}
L 7 80 -100 100 -100 {}
L 7 80 -80 100 -80 {}
L 7 80 -60 100 -60 {}
L 7 80 -40 100 -40 {}
L 7 80 -20 100 -20 {}
L 7 0 -260 0 -240 {}
L 7 0 240 0 260 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=TCLK dir=in}
B 5 -102.5 -162.5 -97.5 -157.5 {name=TDIN dir=in}
B 5 97.5 -222.5 102.5 -217.5 {name=TDOUT dir=out}
B 5 97.5 -202.5 102.5 -197.5 {name=T0 dir=out}
B 5 97.5 -182.5 102.5 -177.5 {name=T1 dir=out}
B 5 97.5 -162.5 102.5 -157.5 {name=T2 dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=T3 dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=T4 dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=TB0 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=TB1 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=TB2 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=TB3 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=TB4 dir=out}
B 5 -2.5 -262.5 2.5 -257.5 {name=VDD dir=inout}
B 5 -2.5 257.5 2.5 262.5 {name=VSS dir=inout}
T {TCLK} -75 -206 0 0 0.2 0.2 {}
T {TDIN} -75 -166 0 0 0.2 0.2 {}
T {TDOUT} 75 -226 0 1 0.2 0.2 {}
T {T0} 75 -206 0 1 0.2 0.2 {}
T {T1} 75 -186 0 1 0.2 0.2 {}
T {T2} 75 -166 0 1 0.2 0.2 {}
T {T3} 75 -146 0 1 0.2 0.2 {}
T {T4} 75 -126 0 1 0.2 0.2 {}
T {TB0} 75 -106 0 1 0.2 0.2 {}
T {TB1} 75 -86 0 1 0.2 0.2 {}
T {TB2} 75 -66 0 1 0.2 0.2 {}
T {TB3} 75 -46 0 1 0.2 0.2 {}
T {TB4} 75 -26 0 1 0.2 0.2 {}
T {VDD} 4 -236 0 0 0.2 0.2 {}
T {VSS} 4 224 0 0 0.2 0.2 {}
T {@symname} -75 -265 0 0 0.2 0.2 {}
T {@name} 85 -265 0 0 0.2 0.2 {}
