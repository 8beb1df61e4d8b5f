v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash5_decision: StrongARM deciding on CLK rising, with a hold latch that drives the output lanes} -600 -1200 0 0 0.4 0.4 {}
T {row 1: tail, input pair, cross-coupled pair, precharge} 0 -1000 0 0 0.3 0.3 {}
T {row 2: skewed S and R inverters, SB and RB pull-ups, restore devices, feedback inverters SF and RF beside the core} 0 -800 0 0 0.3 0.3 {}
T {rows 3 and 4: SZ and RZ inverters, lane drive of Q and QB, keepers} 0 -600 0 0 0.3 0.3 {}
T {The restore devices M45 and M46 pull the losing core node back to VDD once the winning side has set SZ or RZ, so that S and R cannot both stay high near balance.} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -600 -1100 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -1060 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -1020 0 0 {name=p3 lab=CLK}
C {opin.sym} -600 -980 0 0 {name=p4 lab=Q}
C {opin.sym} -600 -940 0 0 {name=p5 lab=QB}
C {iopin.sym} -600 -900 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -860 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=M1
l=0.13u
w=11.69u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -900 0 0 {name=M2
l=0.13u
w=10.5u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -930 0 1 {name=l5 lab=DP}
C {lab_pin.sym} 180 -900 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 220 -870 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 -900 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -900 0 0 {name=M3
l=0.13u
w=10.5u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -930 0 1 {name=l9 lab=DN}
C {lab_pin.sym} 380 -900 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 420 -870 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 -900 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -900 0 0 {name=M4
l=0.13u
w=3.26u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -930 0 1 {name=l13 lab=SB}
C {lab_pin.sym} 580 -900 0 0 {name=l14 lab=RB}
C {lab_pin.sym} 620 -870 0 1 {name=l15 lab=DP}
C {lab_pin.sym} 620 -900 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -900 0 0 {name=M5
l=0.13u
w=3.26u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -930 0 1 {name=l17 lab=RB}
C {lab_pin.sym} 780 -900 0 0 {name=l18 lab=SB}
C {lab_pin.sym} 820 -870 0 1 {name=l19 lab=DN}
C {lab_pin.sym} 820 -900 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -900 0 0 {name=M14
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -930 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 980 -900 0 0 {name=l22 lab=CLK}
C {lab_pin.sym} 1020 -870 0 1 {name=l23 lab=SB}
C {lab_pin.sym} 1020 -900 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=M15
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -930 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 -900 0 0 {name=l26 lab=CLK}
C {lab_pin.sym} 1220 -870 0 1 {name=l27 lab=RB}
C {lab_pin.sym} 1220 -900 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -900 0 0 {name=M16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -930 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1380 -900 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 1420 -870 0 1 {name=l31 lab=DP}
C {lab_pin.sym} 1420 -900 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -900 0 0 {name=M17
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -930 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1580 -900 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 1620 -870 0 1 {name=l35 lab=DN}
C {lab_pin.sym} 1620 -900 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -900 0 0 {name=M6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -930 0 1 {name=l37 lab=S}
C {lab_pin.sym} 1780 -900 0 0 {name=l38 lab=SB}
C {lab_pin.sym} 1820 -870 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1820 -900 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=M7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 1 {name=l41 lab=R}
C {lab_pin.sym} -20 -700 0 0 {name=l42 lab=RB}
C {lab_pin.sym} 20 -670 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 -700 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=M20
l=0.13u
w=2.19u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -730 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 180 -700 0 0 {name=l46 lab=SB}
C {lab_pin.sym} 220 -670 0 1 {name=l47 lab=S}
C {lab_pin.sym} 220 -700 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=M21
l=0.13u
w=2.19u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -730 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 380 -700 0 0 {name=l50 lab=RB}
C {lab_pin.sym} 420 -670 0 1 {name=l51 lab=R}
C {lab_pin.sym} 420 -700 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=M18
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -730 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 580 -700 0 0 {name=l54 lab=SF}
C {lab_pin.sym} 620 -670 0 1 {name=l55 lab=SB}
C {lab_pin.sym} 620 -700 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=M19
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -730 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 780 -700 0 0 {name=l58 lab=RF}
C {lab_pin.sym} 820 -670 0 1 {name=l59 lab=RB}
C {lab_pin.sym} 820 -700 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=M45
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -730 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 980 -700 0 0 {name=l62 lab=RZ}
C {lab_pin.sym} 1020 -670 0 1 {name=l63 lab=SB}
C {lab_pin.sym} 1020 -700 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=M46
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -730 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 -700 0 0 {name=l66 lab=SZ}
C {lab_pin.sym} 1220 -670 0 1 {name=l67 lab=RB}
C {lab_pin.sym} 1220 -700 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -700 0 0 {name=M32
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -730 0 1 {name=l69 lab=SF}
C {lab_pin.sym} 1380 -700 0 0 {name=l70 lab=SB}
C {lab_pin.sym} 1420 -670 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 -700 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -700 0 0 {name=M33
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -730 0 1 {name=l73 lab=RF}
C {lab_pin.sym} 1580 -700 0 0 {name=l74 lab=RB}
C {lab_pin.sym} 1620 -670 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1620 -700 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=M34
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -730 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1780 -700 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 1820 -670 0 1 {name=l79 lab=SF}
C {lab_pin.sym} 1820 -700 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M35
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l82 lab=RB}
C {lab_pin.sym} 20 -470 0 1 {name=l83 lab=RF}
C {lab_pin.sym} 20 -500 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=M8
l=0.13u
w=2.31u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -530 0 1 {name=l85 lab=SZ}
C {lab_pin.sym} 180 -500 0 0 {name=l86 lab=S}
C {lab_pin.sym} 220 -470 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 220 -500 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=M9
l=0.13u
w=2.31u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -530 0 1 {name=l89 lab=RZ}
C {lab_pin.sym} 380 -500 0 0 {name=l90 lab=R}
C {lab_pin.sym} 420 -470 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 420 -500 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=M22
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -530 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 580 -500 0 0 {name=l94 lab=S}
C {lab_pin.sym} 620 -470 0 1 {name=l95 lab=SZ}
C {lab_pin.sym} 620 -500 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=M23
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -530 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 780 -500 0 0 {name=l98 lab=R}
C {lab_pin.sym} 820 -470 0 1 {name=l99 lab=RZ}
C {lab_pin.sym} 820 -500 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=M10
l=0.13u
w=3u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -530 0 1 {name=l101 lab=Q}
C {lab_pin.sym} 980 -500 0 0 {name=l102 lab=R}
C {lab_pin.sym} 1020 -470 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1020 -500 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=M11
l=0.13u
w=3u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -530 0 1 {name=l105 lab=QB}
C {lab_pin.sym} 1180 -500 0 0 {name=l106 lab=S}
C {lab_pin.sym} 1220 -470 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 -500 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=M24
l=0.13u
w=9.6u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -530 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1380 -500 0 0 {name=l110 lab=SZ}
C {lab_pin.sym} 1420 -470 0 1 {name=l111 lab=Q}
C {lab_pin.sym} 1420 -500 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=M25
l=0.13u
w=9.6u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -530 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1580 -500 0 0 {name=l114 lab=RZ}
C {lab_pin.sym} 1620 -470 0 1 {name=l115 lab=QB}
C {lab_pin.sym} 1620 -500 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -500 0 0 {name=M12
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -530 0 1 {name=l117 lab=Q}
C {lab_pin.sym} 1780 -500 0 0 {name=l118 lab=QB}
C {lab_pin.sym} 1820 -470 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 -500 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M13
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l121 lab=QB}
C {lab_pin.sym} -20 -300 0 0 {name=l122 lab=Q}
C {lab_pin.sym} 20 -270 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M26
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l126 lab=QB}
C {lab_pin.sym} 220 -270 0 1 {name=l127 lab=Q}
C {lab_pin.sym} 220 -300 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M27
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l130 lab=Q}
C {lab_pin.sym} 420 -270 0 1 {name=l131 lab=QB}
C {lab_pin.sym} 420 -300 0 1 {name=l132 lab=VDD}
