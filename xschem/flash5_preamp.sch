v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash5_preamp: two npn13G2 pairs with cross-connected collectors} -40 -360 0 0 0.4 0.4 {}
T {pair A takes VINP and tap k (VTP), pair B takes VINN and tap 32-k (VTN)} -40 -330 0 0 0.3 0.3 {}

C {ipin.sym} -200 -240 0 0 {name=p1 lab=VINP}
C {ipin.sym} -200 -200 0 0 {name=p2 lab=VINN}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=VTP}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=VTN}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=VBN}
C {opin.sym} -200 -40 0 0 {name=p6 lab=OUTP}
C {opin.sym} -200 0 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -200 40 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -200 80 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=R1
w=1e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -230 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 100 -170 0 1 {name=l2 lab=OUTN}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R2
w=1e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -230 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 300 -170 0 1 {name=l4 lab=OUTP}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=VINP}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=EA}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 180 -30 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 140 0 0 0 {name=l10 lab=VTP}
C {lab_pin.sym} 180 30 0 1 {name=l11 lab=EA}
C {lab_pin.sym} 180 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 340 -30 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 300 0 0 0 {name=l14 lab=VINN}
C {lab_pin.sym} 340 30 0 1 {name=l15 lab=EB}
C {lab_pin.sym} 340 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 -30 0 1 {name=l17 lab=OUTN}
C {lab_pin.sym} 460 0 0 0 {name=l18 lab=VTN}
C {lab_pin.sym} 500 30 0 1 {name=l19 lab=EB}
C {lab_pin.sym} 500 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 200 0 0 {name=M1
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 170 0 1 {name=l21 lab=EA}
C {lab_pin.sym} 60 200 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 100 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 100 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M2
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=EB}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=VSS}
