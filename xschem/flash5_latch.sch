v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash5_latch: StrongARM latch with inverter feedback and a set-reset hold latch} -800 -400 0 0 0.4 0.4 {}
T {It decides on CLK rising and precharges while CLK is low. Q goes high when INP > INN.} -800 -360 0 0 0.3 0.3 {}
T {CLK comes from the clock tree and drives the tail and the precharge devices directly.} -800 -330 0 0 0.3 0.3 {}
T {StrongARM core with precharge of SB, RB, DP and DN} -160 -220 0 0 0.3 0.3 {}
T {S and R invert SB and RB and turn off the pull-up of the falling side, M18 and M19} 640 -220 0 0 0.3 0.3 {}
T {Hold latch set from S and R, with weak keepers M12, M13, M26, M27} 1360 -220 0 0 0.3 0.3 {}

C {ipin.sym} -800 -240 0 0 {name=p1 lab=INP}
C {ipin.sym} -800 -200 0 0 {name=p2 lab=INN}
C {ipin.sym} -800 -160 0 0 {name=p3 lab=CLK}
C {opin.sym} -800 -120 0 0 {name=p4 lab=Q}
C {opin.sym} -800 -80 0 0 {name=p5 lab=QB}
C {iopin.sym} -800 -40 0 0 {name=p6 lab=VDD}
C {iopin.sym} -800 0 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M1
l=0.13u
w=5.0u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 240 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 240 0 0 {name=M2
l=0.13u
w=5.4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 210 0 1 {name=l5 lab=DP}
C {lab_pin.sym} 140 240 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 180 270 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 180 240 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=M3
l=0.13u
w=5.4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 210 0 1 {name=l9 lab=DN}
C {lab_pin.sym} 300 240 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 340 270 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 340 240 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=M4
l=0.13u
w=1.65u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 210 0 1 {name=l13 lab=SB}
C {lab_pin.sym} 460 240 0 0 {name=l14 lab=RB}
C {lab_pin.sym} 500 270 0 1 {name=l15 lab=DP}
C {lab_pin.sym} 500 240 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=M5
l=0.13u
w=1.65u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 210 0 1 {name=l17 lab=RB}
C {lab_pin.sym} 620 240 0 0 {name=l18 lab=SB}
C {lab_pin.sym} 660 270 0 1 {name=l19 lab=DN}
C {lab_pin.sym} 660 240 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=M6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 210 0 1 {name=l21 lab=S}
C {lab_pin.sym} 780 240 0 0 {name=l22 lab=SB}
C {lab_pin.sym} 820 270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 240 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=M7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 210 0 1 {name=l25 lab=R}
C {lab_pin.sym} 940 240 0 0 {name=l26 lab=RB}
C {lab_pin.sym} 980 270 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 980 240 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 240 0 0 {name=M8
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 210 0 1 {name=l29 lab=SZ}
C {lab_pin.sym} 1100 240 0 0 {name=l30 lab=S}
C {lab_pin.sym} 1140 270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1140 240 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=M9
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 210 0 1 {name=l33 lab=RZ}
C {lab_pin.sym} 1260 240 0 0 {name=l34 lab=R}
C {lab_pin.sym} 1300 270 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1300 240 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=M10
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 210 0 1 {name=l37 lab=Q}
C {lab_pin.sym} 1420 240 0 0 {name=l38 lab=R}
C {lab_pin.sym} 1460 270 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1460 240 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=M11
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 210 0 1 {name=l41 lab=QB}
C {lab_pin.sym} 1580 240 0 0 {name=l42 lab=S}
C {lab_pin.sym} 1620 270 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 240 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 240 0 0 {name=M12
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 210 0 1 {name=l45 lab=Q}
C {lab_pin.sym} 1740 240 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 1780 270 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1780 240 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 240 0 0 {name=M13
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 210 0 1 {name=l49 lab=QB}
C {lab_pin.sym} 1900 240 0 0 {name=l50 lab=Q}
C {lab_pin.sym} 1940 270 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1940 240 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M14
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l53 lab=SB}
C {lab_pin.sym} -20 -80 0 0 {name=l54 lab=CLK}
C {lab_pin.sym} 20 -110 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -80 0 0 {name=M15
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -50 0 1 {name=l57 lab=RB}
C {lab_pin.sym} 140 -80 0 0 {name=l58 lab=CLK}
C {lab_pin.sym} 180 -110 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 180 -80 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=M16
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -50 0 1 {name=l61 lab=DP}
C {lab_pin.sym} 300 -80 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 340 -110 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 340 -80 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -80 0 0 {name=M17
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -50 0 1 {name=l65 lab=DN}
C {lab_pin.sym} 460 -80 0 0 {name=l66 lab=CLK}
C {lab_pin.sym} 500 -110 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 500 -80 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -80 0 0 {name=M18
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -50 0 1 {name=l69 lab=SB}
C {lab_pin.sym} 620 -80 0 0 {name=l70 lab=S}
C {lab_pin.sym} 660 -110 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 660 -80 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=M19
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -50 0 1 {name=l73 lab=RB}
C {lab_pin.sym} 780 -80 0 0 {name=l74 lab=R}
C {lab_pin.sym} 820 -110 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 820 -80 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -80 0 0 {name=M20
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -50 0 1 {name=l77 lab=S}
C {lab_pin.sym} 940 -80 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 980 -110 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 980 -80 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -80 0 0 {name=M21
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -50 0 1 {name=l81 lab=R}
C {lab_pin.sym} 1100 -80 0 0 {name=l82 lab=RB}
C {lab_pin.sym} 1140 -110 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1140 -80 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -80 0 0 {name=M22
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -50 0 1 {name=l85 lab=SZ}
C {lab_pin.sym} 1260 -80 0 0 {name=l86 lab=S}
C {lab_pin.sym} 1300 -110 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1300 -80 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -80 0 0 {name=M23
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -50 0 1 {name=l89 lab=RZ}
C {lab_pin.sym} 1420 -80 0 0 {name=l90 lab=R}
C {lab_pin.sym} 1460 -110 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1460 -80 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -80 0 0 {name=M24
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -50 0 1 {name=l93 lab=Q}
C {lab_pin.sym} 1580 -80 0 0 {name=l94 lab=SZ}
C {lab_pin.sym} 1620 -110 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1620 -80 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -80 0 0 {name=M25
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -50 0 1 {name=l97 lab=QB}
C {lab_pin.sym} 1740 -80 0 0 {name=l98 lab=RZ}
C {lab_pin.sym} 1780 -110 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1780 -80 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -80 0 0 {name=M26
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -50 0 1 {name=l101 lab=Q}
C {lab_pin.sym} 1900 -80 0 0 {name=l102 lab=QB}
C {lab_pin.sym} 1940 -110 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1940 -80 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -80 0 0 {name=M27
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -50 0 1 {name=l105 lab=QB}
C {lab_pin.sym} 2060 -80 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 2100 -110 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2100 -80 0 1 {name=l108 lab=VDD}
