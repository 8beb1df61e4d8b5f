v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash5_trimreg: five flash5_dff in a chain on one TCLK, shifted most significant bit first} -360 -520 0 0 0.4 0.4 {}
T {after five rising TCLK edges the first bit sits in x5: T4 (MSB) is x5.Q, T0 (LSB) is x1.Q; TDOUT = T4 feeds the next slice} -360 -490 0 0 0.3 0.3 {}

C {ipin.sym} -360 -200 0 0 {name=p1 lab=TCLK}
C {ipin.sym} -360 -160 0 0 {name=p2 lab=TDIN}
C {opin.sym} -360 -120 0 0 {name=p3 lab=TDOUT}
C {opin.sym} -360 -80 0 0 {name=p4 lab=T0}
C {opin.sym} -360 -40 0 0 {name=p5 lab=T1}
C {opin.sym} -360 0 0 0 {name=p6 lab=T2}
C {opin.sym} -360 40 0 0 {name=p7 lab=T3}
C {opin.sym} -360 80 0 0 {name=p8 lab=T4}
C {opin.sym} -360 120 0 0 {name=p9 lab=TB0}
C {opin.sym} -360 160 0 0 {name=p10 lab=TB1}
C {opin.sym} -360 200 0 0 {name=p11 lab=TB2}
C {opin.sym} -360 240 0 0 {name=p12 lab=TB3}
C {opin.sym} -360 280 0 0 {name=p13 lab=TB4}
C {iopin.sym} -360 320 0 0 {name=p14 lab=VDD}
C {iopin.sym} -360 360 0 0 {name=p15 lab=VSS}
C {flash5_dff.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=TDIN}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=TCLK}
C {lab_pin.sym} 80 -20 0 1 {name=l3 lab=T0}
C {lab_pin.sym} 80 20 0 1 {name=l4 lab=TB0}
C {lab_pin.sym} 0 -80 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 0 80 0 1 {name=l6 lab=VSS}
C {flash5_dff.sym} 260 0 0 0 {name=x2}
C {lab_pin.sym} 180 -20 0 0 {name=l7 lab=T0}
C {lab_pin.sym} 180 20 0 0 {name=l8 lab=TCLK}
C {lab_pin.sym} 340 -20 0 1 {name=l9 lab=T1}
C {lab_pin.sym} 340 20 0 1 {name=l10 lab=TB1}
C {lab_pin.sym} 260 -80 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 260 80 0 1 {name=l12 lab=VSS}
C {flash5_dff.sym} 520 0 0 0 {name=x3}
C {lab_pin.sym} 440 -20 0 0 {name=l13 lab=T1}
C {lab_pin.sym} 440 20 0 0 {name=l14 lab=TCLK}
C {lab_pin.sym} 600 -20 0 1 {name=l15 lab=T2}
C {lab_pin.sym} 600 20 0 1 {name=l16 lab=TB2}
C {lab_pin.sym} 520 -80 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 520 80 0 1 {name=l18 lab=VSS}
C {flash5_dff.sym} 780 0 0 0 {name=x4}
C {lab_pin.sym} 700 -20 0 0 {name=l19 lab=T2}
C {lab_pin.sym} 700 20 0 0 {name=l20 lab=TCLK}
C {lab_pin.sym} 860 -20 0 1 {name=l21 lab=T3}
C {lab_pin.sym} 860 20 0 1 {name=l22 lab=TB3}
C {lab_pin.sym} 780 -80 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 780 80 0 1 {name=l24 lab=VSS}
C {flash5_dff.sym} 1040 0 0 0 {name=x5}
C {lab_pin.sym} 960 -20 0 0 {name=l25 lab=T3}
C {lab_pin.sym} 960 20 0 0 {name=l26 lab=TCLK}
C {lab_pin.sym} 1120 -20 0 1 {name=l27 lab=T4}
C {lab_pin.sym} 1120 20 0 1 {name=l28 lab=TB4}
C {lab_pin.sym} 1040 -80 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1040 80 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -140 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 -110 1420 -80 {lab=TDOUT}
C {lab_pin.sym} 1420 -80 0 1 {name=l31 lab=TDOUT}
N 1380 -140 1340 -140 {lab=TB4}
C {lab_pin.sym} 1340 -140 0 0 {name=l32 lab=TB4}
N 1420 -170 1420 -200 {lab=VDD}
C {lab_pin.sym} 1420 -200 0 1 {name=l33 lab=VDD}
N 1420 -140 1530 -140 {lab=VDD}
C {lab_pin.sym} 1530 -140 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 140 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 110 1420 80 {lab=TDOUT}
C {lab_pin.sym} 1420 80 0 1 {name=l35 lab=TDOUT}
N 1380 140 1340 140 {lab=TB4}
C {lab_pin.sym} 1340 140 0 0 {name=l36 lab=TB4}
N 1420 170 1420 200 {lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l37 lab=VSS}
N 1420 140 1530 140 {lab=VSS}
C {lab_pin.sym} 1530 140 0 1 {name=l38 lab=VSS}
