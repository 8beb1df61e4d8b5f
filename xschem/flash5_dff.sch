v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash5_dff: positive-edge master-slave D flip-flop, no reset} -360 -520 0 0 0.4 0.4 {}
T {CLK -> MP1/MN1 -> CKB -> MP2/MN2 -> CKI: one small gate load on CLK; D passes into the master while CLK is low} -360 -490 0 0 0.3 0.3 {}
T {master: MP3/MN3 input gate, MP4/MN4 forward, MP5/MN5 + MP6/MN6 keeper; slave: MP7/MN7, MP8/MN8, MP9/MN9 + MP10/MN10; outputs MP11/MN11 (Q) and MP12/MN12 (QB)} -360 -460 0 0 0.3 0.3 {}

C {ipin.sym} -360 -160 0 0 {name=p1 lab=D}
C {ipin.sym} -360 -120 0 0 {name=p2 lab=CLK}
C {opin.sym} -360 -80 0 0 {name=p3 lab=Q}
C {opin.sym} -360 -40 0 0 {name=p4 lab=QB}
C {iopin.sym} -360 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -360 40 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -270 20 -240 {lab=CKB}
C {lab_pin.sym} 20 -240 0 1 {name=l1 lab=CKB}
N -20 -300 -60 -300 {lab=CLK}
C {lab_pin.sym} -60 -300 0 0 {name=l2 lab=CLK}
N 20 -330 20 -360 {lab=VDD}
C {lab_pin.sym} 20 -360 0 1 {name=l3 lab=VDD}
N 20 -300 130 -300 {lab=VDD}
C {lab_pin.sym} 130 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 270 20 240 {lab=CKB}
C {lab_pin.sym} 20 240 0 1 {name=l5 lab=CKB}
N -20 300 -60 300 {lab=CLK}
C {lab_pin.sym} -60 300 0 0 {name=l6 lab=CLK}
N 20 330 20 360 {lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l7 lab=VSS}
N 20 300 130 300 {lab=VSS}
C {lab_pin.sym} 130 300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 320 -270 320 -240 {lab=CKI}
C {lab_pin.sym} 320 -240 0 1 {name=l9 lab=CKI}
N 280 -300 240 -300 {lab=CKB}
C {lab_pin.sym} 240 -300 0 0 {name=l10 lab=CKB}
N 320 -330 320 -360 {lab=VDD}
C {lab_pin.sym} 320 -360 0 1 {name=l11 lab=VDD}
N 320 -300 430 -300 {lab=VDD}
C {lab_pin.sym} 430 -300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 270 320 240 {lab=CKI}
C {lab_pin.sym} 320 240 0 1 {name=l13 lab=CKI}
N 280 300 240 300 {lab=CKB}
C {lab_pin.sym} 240 300 0 0 {name=l14 lab=CKB}
N 320 330 320 360 {lab=VSS}
C {lab_pin.sym} 320 360 0 1 {name=l15 lab=VSS}
N 320 300 430 300 {lab=VSS}
C {lab_pin.sym} 430 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -110 0 0 {name=MP3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -80 620 -50 {lab=M1}
C {lab_pin.sym} 620 -50 0 1 {name=l17 lab=M1}
N 580 -110 540 -110 {lab=CKI}
C {lab_pin.sym} 540 -110 0 0 {name=l18 lab=CKI}
N 620 -140 620 -170 {lab=D}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=D}
N 620 -110 730 -110 {lab=VDD}
C {lab_pin.sym} 730 -110 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 110 0 0 {name=MN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 80 620 50 {lab=M1}
C {lab_pin.sym} 620 50 0 1 {name=l21 lab=M1}
N 580 110 540 110 {lab=CKB}
C {lab_pin.sym} 540 110 0 0 {name=l22 lab=CKB}
N 620 140 620 170 {lab=D}
C {lab_pin.sym} 620 170 0 1 {name=l23 lab=D}
N 620 110 730 110 {lab=VSS}
C {lab_pin.sym} 730 110 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MP4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -270 920 -240 {lab=M2}
C {lab_pin.sym} 920 -240 0 1 {name=l25 lab=M2}
N 880 -300 840 -300 {lab=M1}
C {lab_pin.sym} 840 -300 0 0 {name=l26 lab=M1}
N 920 -330 920 -360 {lab=VDD}
C {lab_pin.sym} 920 -360 0 1 {name=l27 lab=VDD}
N 920 -300 1030 -300 {lab=VDD}
C {lab_pin.sym} 1030 -300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 270 920 240 {lab=M2}
C {lab_pin.sym} 920 240 0 1 {name=l29 lab=M2}
N 880 300 840 300 {lab=M1}
C {lab_pin.sym} 840 300 0 0 {name=l30 lab=M1}
N 920 330 920 360 {lab=VSS}
C {lab_pin.sym} 920 360 0 1 {name=l31 lab=VSS}
N 920 300 1030 300 {lab=VSS}
C {lab_pin.sym} 1030 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -270 1220 -240 {lab=M3}
C {lab_pin.sym} 1220 -240 0 1 {name=l33 lab=M3}
N 1180 -300 1140 -300 {lab=M2}
C {lab_pin.sym} 1140 -300 0 0 {name=l34 lab=M2}
N 1220 -330 1220 -360 {lab=VDD}
C {lab_pin.sym} 1220 -360 0 1 {name=l35 lab=VDD}
N 1220 -300 1330 -300 {lab=VDD}
C {lab_pin.sym} 1330 -300 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 270 1220 240 {lab=M3}
C {lab_pin.sym} 1220 240 0 1 {name=l37 lab=M3}
N 1180 300 1140 300 {lab=M2}
C {lab_pin.sym} 1140 300 0 0 {name=l38 lab=M2}
N 1220 330 1220 360 {lab=VSS}
C {lab_pin.sym} 1220 360 0 1 {name=l39 lab=VSS}
N 1220 300 1330 300 {lab=VSS}
C {lab_pin.sym} 1330 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -110 0 0 {name=MP6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -80 1220 -50 {lab=M1}
C {lab_pin.sym} 1220 -50 0 1 {name=l41 lab=M1}
N 1180 -110 1140 -110 {lab=CKB}
C {lab_pin.sym} 1140 -110 0 0 {name=l42 lab=CKB}
N 1220 -140 1220 -170 {lab=M3}
C {lab_pin.sym} 1220 -170 0 1 {name=l43 lab=M3}
N 1220 -110 1330 -110 {lab=VDD}
C {lab_pin.sym} 1330 -110 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 110 0 0 {name=MN6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 80 1220 50 {lab=M1}
C {lab_pin.sym} 1220 50 0 1 {name=l45 lab=M1}
N 1180 110 1140 110 {lab=CKI}
C {lab_pin.sym} 1140 110 0 0 {name=l46 lab=CKI}
N 1220 140 1220 170 {lab=M3}
C {lab_pin.sym} 1220 170 0 1 {name=l47 lab=M3}
N 1220 110 1330 110 {lab=VSS}
C {lab_pin.sym} 1330 110 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -110 0 0 {name=MP7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1520 -80 1520 -50 {lab=S1}
C {lab_pin.sym} 1520 -50 0 1 {name=l49 lab=S1}
N 1480 -110 1440 -110 {lab=CKB}
C {lab_pin.sym} 1440 -110 0 0 {name=l50 lab=CKB}
N 1520 -140 1520 -170 {lab=M2}
C {lab_pin.sym} 1520 -170 0 1 {name=l51 lab=M2}
N 1520 -110 1630 -110 {lab=VDD}
C {lab_pin.sym} 1630 -110 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 110 0 0 {name=MN7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 80 1520 50 {lab=S1}
C {lab_pin.sym} 1520 50 0 1 {name=l53 lab=S1}
N 1480 110 1440 110 {lab=CKI}
C {lab_pin.sym} 1440 110 0 0 {name=l54 lab=CKI}
N 1520 140 1520 170 {lab=M2}
C {lab_pin.sym} 1520 170 0 1 {name=l55 lab=M2}
N 1520 110 1630 110 {lab=VSS}
C {lab_pin.sym} 1630 110 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MP8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 -270 1820 -240 {lab=S2}
C {lab_pin.sym} 1820 -240 0 1 {name=l57 lab=S2}
N 1780 -300 1740 -300 {lab=S1}
C {lab_pin.sym} 1740 -300 0 0 {name=l58 lab=S1}
N 1820 -330 1820 -360 {lab=VDD}
C {lab_pin.sym} 1820 -360 0 1 {name=l59 lab=VDD}
N 1820 -300 1930 -300 {lab=VDD}
C {lab_pin.sym} 1930 -300 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MN8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 270 1820 240 {lab=S2}
C {lab_pin.sym} 1820 240 0 1 {name=l61 lab=S2}
N 1780 300 1740 300 {lab=S1}
C {lab_pin.sym} 1740 300 0 0 {name=l62 lab=S1}
N 1820 330 1820 360 {lab=VSS}
C {lab_pin.sym} 1820 360 0 1 {name=l63 lab=VSS}
N 1820 300 1930 300 {lab=VSS}
C {lab_pin.sym} 1930 300 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MP9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 -270 2120 -240 {lab=S3}
C {lab_pin.sym} 2120 -240 0 1 {name=l65 lab=S3}
N 2080 -300 2040 -300 {lab=S2}
C {lab_pin.sym} 2040 -300 0 0 {name=l66 lab=S2}
N 2120 -330 2120 -360 {lab=VDD}
C {lab_pin.sym} 2120 -360 0 1 {name=l67 lab=VDD}
N 2120 -300 2230 -300 {lab=VDD}
C {lab_pin.sym} 2230 -300 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MN9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 270 2120 240 {lab=S3}
C {lab_pin.sym} 2120 240 0 1 {name=l69 lab=S3}
N 2080 300 2040 300 {lab=S2}
C {lab_pin.sym} 2040 300 0 0 {name=l70 lab=S2}
N 2120 330 2120 360 {lab=VSS}
C {lab_pin.sym} 2120 360 0 1 {name=l71 lab=VSS}
N 2120 300 2230 300 {lab=VSS}
C {lab_pin.sym} 2230 300 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -110 0 0 {name=MP10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 -80 2120 -50 {lab=S1}
C {lab_pin.sym} 2120 -50 0 1 {name=l73 lab=S1}
N 2080 -110 2040 -110 {lab=CKI}
C {lab_pin.sym} 2040 -110 0 0 {name=l74 lab=CKI}
N 2120 -140 2120 -170 {lab=S3}
C {lab_pin.sym} 2120 -170 0 1 {name=l75 lab=S3}
N 2120 -110 2230 -110 {lab=VDD}
C {lab_pin.sym} 2230 -110 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 110 0 0 {name=MN10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 80 2120 50 {lab=S1}
C {lab_pin.sym} 2120 50 0 1 {name=l77 lab=S1}
N 2080 110 2040 110 {lab=CKB}
C {lab_pin.sym} 2040 110 0 0 {name=l78 lab=CKB}
N 2120 140 2120 170 {lab=S3}
C {lab_pin.sym} 2120 170 0 1 {name=l79 lab=S3}
N 2120 110 2230 110 {lab=VSS}
C {lab_pin.sym} 2230 110 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MP11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2420 -270 2420 -240 {lab=Q}
C {lab_pin.sym} 2420 -240 0 1 {name=l81 lab=Q}
N 2380 -300 2340 -300 {lab=S1}
C {lab_pin.sym} 2340 -300 0 0 {name=l82 lab=S1}
N 2420 -330 2420 -360 {lab=VDD}
C {lab_pin.sym} 2420 -360 0 1 {name=l83 lab=VDD}
N 2420 -300 2530 -300 {lab=VDD}
C {lab_pin.sym} 2530 -300 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MN11
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2420 270 2420 240 {lab=Q}
C {lab_pin.sym} 2420 240 0 1 {name=l85 lab=Q}
N 2380 300 2340 300 {lab=S1}
C {lab_pin.sym} 2340 300 0 0 {name=l86 lab=S1}
N 2420 330 2420 360 {lab=VSS}
C {lab_pin.sym} 2420 360 0 1 {name=l87 lab=VSS}
N 2420 300 2530 300 {lab=VSS}
C {lab_pin.sym} 2530 300 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MP12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2720 -270 2720 -240 {lab=QB}
C {lab_pin.sym} 2720 -240 0 1 {name=l89 lab=QB}
N 2680 -300 2640 -300 {lab=S2}
C {lab_pin.sym} 2640 -300 0 0 {name=l90 lab=S2}
N 2720 -330 2720 -360 {lab=VDD}
C {lab_pin.sym} 2720 -360 0 1 {name=l91 lab=VDD}
N 2720 -300 2830 -300 {lab=VDD}
C {lab_pin.sym} 2830 -300 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MN12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2720 270 2720 240 {lab=QB}
C {lab_pin.sym} 2720 240 0 1 {name=l93 lab=QB}
N 2680 300 2640 300 {lab=S2}
C {lab_pin.sym} 2640 300 0 0 {name=l94 lab=S2}
N 2720 330 2720 360 {lab=VSS}
C {lab_pin.sym} 2720 360 0 1 {name=l95 lab=VSS}
N 2720 300 2830 300 {lab=VSS}
C {lab_pin.sym} 2830 300 0 1 {name=l96 lab=VSS}
