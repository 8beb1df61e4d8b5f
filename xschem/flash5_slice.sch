v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flash5_slice: preamp core, cascoded tails, offset trim, followers, second stage and latch} -600 -1000 0 0 0.4 0.4 {}
T {preamp core} 0 -900 0 0 0.3 0.3 {}
T {trim: binary fractions of the tail current steered into the loads, code 16 balanced} 0 -380 0 0 0.3 0.3 {}
T {three followers a side and a wide second stage with loads to VDD} 1300 -900 0 0 0.3 0.3 {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=VINP}
C {ipin.sym} -600 -860 0 0 {name=p2 lab=VINN}
C {ipin.sym} -600 -820 0 0 {name=p3 lab=VTP}
C {ipin.sym} -600 -780 0 0 {name=p4 lab=VTN}
C {ipin.sym} -600 -740 0 0 {name=p5 lab=CLK}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=T0}
C {ipin.sym} -600 -660 0 0 {name=p7 lab=T1}
C {ipin.sym} -600 -620 0 0 {name=p8 lab=T2}
C {ipin.sym} -600 -580 0 0 {name=p9 lab=T3}
C {ipin.sym} -600 -540 0 0 {name=p10 lab=T4}
C {ipin.sym} -600 -500 0 0 {name=p11 lab=TB0}
C {ipin.sym} -600 -460 0 0 {name=p12 lab=TB1}
C {ipin.sym} -600 -420 0 0 {name=p13 lab=TB2}
C {ipin.sym} -600 -380 0 0 {name=p14 lab=TB3}
C {ipin.sym} -600 -340 0 0 {name=p15 lab=TB4}
C {ipin.sym} -600 -300 0 0 {name=p16 lab=VBN}
C {ipin.sym} -600 -260 0 0 {name=p17 lab=VBC}
C {ipin.sym} -600 -220 0 0 {name=p18 lab=VBT}
C {opin.sym} -600 -180 0 0 {name=p19 lab=Q}
C {opin.sym} -600 -140 0 0 {name=p20 lab=QB}
C {iopin.sym} -600 -100 0 0 {name=p21 lab=VDDA}
C {iopin.sym} -600 -60 0 0 {name=p22 lab=VDD}
C {iopin.sym} -600 -20 0 0 {name=p23 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -800 0 0 {name=R1
w=1e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -830 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 100 -770 0 1 {name=l2 lab=OUTN}
C {sg13g2_pr/rppd.sym} 300 -800 0 0 {name=R2
w=1e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -830 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 300 -770 0 1 {name=l4 lab=OUTP}
C {sg13g2_pr/npn13G2.sym} 0 -650 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -680 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} -20 -650 0 0 {name=l6 lab=VINP}
C {lab_pin.sym} 20 -620 0 1 {name=l7 lab=EA}
C {lab_pin.sym} 20 -650 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 -650 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 -680 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 180 -650 0 0 {name=l10 lab=VTP}
C {lab_pin.sym} 220 -620 0 1 {name=l11 lab=EA}
C {lab_pin.sym} 220 -650 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 -650 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 -680 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 380 -650 0 0 {name=l14 lab=VINN}
C {lab_pin.sym} 420 -620 0 1 {name=l15 lab=EB}
C {lab_pin.sym} 420 -650 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -650 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 -680 0 1 {name=l17 lab=OUTN}
C {lab_pin.sym} 580 -650 0 0 {name=l18 lab=VTN}
C {lab_pin.sym} 620 -620 0 1 {name=l19 lab=EB}
C {lab_pin.sym} 620 -650 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -550 0 0 {name=M3
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -580 0 1 {name=l21 lab=EA}
C {lab_pin.sym} -20 -550 0 0 {name=l22 lab=VBC}
C {lab_pin.sym} 20 -520 0 1 {name=l23 lab=TA}
C {lab_pin.sym} 20 -550 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -470 0 0 {name=M1
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -500 0 1 {name=l25 lab=TA}
C {lab_pin.sym} -20 -470 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 20 -440 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 -470 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -550 0 0 {name=M4
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -580 0 1 {name=l29 lab=EB}
C {lab_pin.sym} 380 -550 0 0 {name=l30 lab=VBC}
C {lab_pin.sym} 420 -520 0 1 {name=l31 lab=TB}
C {lab_pin.sym} 420 -550 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -470 0 0 {name=M2
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -500 0 1 {name=l33 lab=TB}
C {lab_pin.sym} 380 -470 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 420 -440 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 -470 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MU0
l=2u
w=0.35u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l37 lab=S0}
C {lab_pin.sym} -20 -200 0 0 {name=l38 lab=VBT}
C {lab_pin.sym} 20 -170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MP0
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} -20 -300 0 0 {name=l42 lab=T0}
C {lab_pin.sym} 20 -270 0 1 {name=l43 lab=S0}
C {lab_pin.sym} 20 -300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -300 0 0 {name=MN0
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -330 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} 80 -300 0 0 {name=l46 lab=TB0}
C {lab_pin.sym} 120 -270 0 1 {name=l47 lab=S0}
C {lab_pin.sym} 120 -300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MU1
l=2u
w=0.7u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l49 lab=S1}
C {lab_pin.sym} 180 -200 0 0 {name=l50 lab=VBT}
C {lab_pin.sym} 220 -170 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=MP1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l53 lab=OUTP}
C {lab_pin.sym} 180 -300 0 0 {name=l54 lab=T1}
C {lab_pin.sym} 220 -270 0 1 {name=l55 lab=S1}
C {lab_pin.sym} 220 -300 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MN1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 1 {name=l57 lab=OUTN}
C {lab_pin.sym} 280 -300 0 0 {name=l58 lab=TB1}
C {lab_pin.sym} 320 -270 0 1 {name=l59 lab=S1}
C {lab_pin.sym} 320 -300 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MU2
l=2u
w=1.4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l61 lab=S2}
C {lab_pin.sym} 380 -200 0 0 {name=l62 lab=VBT}
C {lab_pin.sym} 420 -170 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=MP2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l65 lab=OUTP}
C {lab_pin.sym} 380 -300 0 0 {name=l66 lab=T2}
C {lab_pin.sym} 420 -270 0 1 {name=l67 lab=S2}
C {lab_pin.sym} 420 -300 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=MN2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -330 0 1 {name=l69 lab=OUTN}
C {lab_pin.sym} 480 -300 0 0 {name=l70 lab=TB2}
C {lab_pin.sym} 520 -270 0 1 {name=l71 lab=S2}
C {lab_pin.sym} 520 -300 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MU3
l=2u
w=2.8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l73 lab=S3}
C {lab_pin.sym} 580 -200 0 0 {name=l74 lab=VBT}
C {lab_pin.sym} 620 -170 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=MP3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 1 {name=l77 lab=OUTP}
C {lab_pin.sym} 580 -300 0 0 {name=l78 lab=T3}
C {lab_pin.sym} 620 -270 0 1 {name=l79 lab=S3}
C {lab_pin.sym} 620 -300 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=MN3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 1 {name=l81 lab=OUTN}
C {lab_pin.sym} 680 -300 0 0 {name=l82 lab=TB3}
C {lab_pin.sym} 720 -270 0 1 {name=l83 lab=S3}
C {lab_pin.sym} 720 -300 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MU4
l=2u
w=5.6u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -230 0 1 {name=l85 lab=S4}
C {lab_pin.sym} 780 -200 0 0 {name=l86 lab=VBT}
C {lab_pin.sym} 820 -170 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -300 0 0 {name=MP4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -330 0 1 {name=l89 lab=OUTP}
C {lab_pin.sym} 780 -300 0 0 {name=l90 lab=T4}
C {lab_pin.sym} 820 -270 0 1 {name=l91 lab=S4}
C {lab_pin.sym} 820 -300 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 0 {name=MN4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 1 {name=l93 lab=OUTN}
C {lab_pin.sym} 880 -300 0 0 {name=l94 lab=TB4}
C {lab_pin.sym} 920 -270 0 1 {name=l95 lab=S4}
C {lab_pin.sym} 920 -300 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MU5
l=2u
w=0.35u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -230 0 1 {name=l97 lab=SF}
C {lab_pin.sym} 980 -200 0 0 {name=l98 lab=VBT}
C {lab_pin.sym} 1020 -170 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -300 0 0 {name=MN5
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -330 0 1 {name=l101 lab=OUTN}
C {lab_pin.sym} 1080 -300 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1120 -270 0 1 {name=l103 lab=SF}
C {lab_pin.sym} 1120 -300 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 -800 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1320 -830 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 1280 -800 0 0 {name=l106 lab=OUTP}
C {lab_pin.sym} 1320 -770 0 1 {name=l107 lab=FP}
C {lab_pin.sym} 1320 -800 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 -800 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1520 -830 0 1 {name=l109 lab=VDDA}
C {lab_pin.sym} 1480 -800 0 0 {name=l110 lab=OUTN}
C {lab_pin.sym} 1520 -770 0 1 {name=l111 lab=FN}
C {lab_pin.sym} 1520 -800 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -700 0 0 {name=M5
l=0.5u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -730 0 1 {name=l113 lab=FP}
C {lab_pin.sym} 1280 -700 0 0 {name=l114 lab=VBN}
C {lab_pin.sym} 1320 -670 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1320 -700 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -700 0 0 {name=M6
l=0.5u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -730 0 1 {name=l117 lab=FN}
C {lab_pin.sym} 1480 -700 0 0 {name=l118 lab=VBN}
C {lab_pin.sym} 1520 -670 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 -700 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -700 0 0 {name=M7
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -730 0 1 {name=l121 lab=FP}
C {lab_pin.sym} 1680 -700 0 0 {name=l122 lab=FP}
C {lab_pin.sym} 1720 -670 0 1 {name=l123 lab=FPT}
C {lab_pin.sym} 1720 -700 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -700 0 0 {name=M8
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -730 0 1 {name=l125 lab=FN}
C {lab_pin.sym} 1880 -700 0 0 {name=l126 lab=FN}
C {lab_pin.sym} 1920 -670 0 1 {name=l127 lab=FNT}
C {lab_pin.sym} 1920 -700 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 -550 0 0 {name=R3
w=0.5e-6
l=6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -580 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1400 -520 0 1 {name=l130 lab=LP}
C {sg13g2_pr/rppd.sym} 1600 -550 0 0 {name=R4
w=0.5e-6
l=6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -580 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1600 -520 0 1 {name=l132 lab=LN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -450 0 0 {name=M9
l=0.2u
w=15u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -480 0 1 {name=l133 lab=LN}
C {lab_pin.sym} 1280 -450 0 0 {name=l134 lab=FP}
C {lab_pin.sym} 1320 -420 0 1 {name=l135 lab=ST}
C {lab_pin.sym} 1320 -450 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -450 0 0 {name=M10
l=0.2u
w=15u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -480 0 1 {name=l137 lab=LP}
C {lab_pin.sym} 1480 -450 0 0 {name=l138 lab=FN}
C {lab_pin.sym} 1520 -420 0 1 {name=l139 lab=ST}
C {lab_pin.sym} 1520 -450 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -370 0 0 {name=M11
l=0.5u
w=10.42u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -400 0 1 {name=l141 lab=ST}
C {lab_pin.sym} 1380 -370 0 0 {name=l142 lab=VBN}
C {lab_pin.sym} 1420 -340 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1420 -370 0 1 {name=l144 lab=VSS}
C {flash5_decision.sym} 1900 -450 0 0 {name=X1}
C {lab_pin.sym} 1810 -490 0 0 {name=l145 lab=LP}
C {lab_pin.sym} 1810 -470 0 0 {name=l146 lab=LN}
C {lab_pin.sym} 1810 -410 0 0 {name=l147 lab=CLK}
C {lab_pin.sym} 1990 -470 0 1 {name=l148 lab=Q}
C {lab_pin.sym} 1990 -430 0 1 {name=l149 lab=QB}
C {lab_pin.sym} 1900 -530 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 1900 -370 0 1 {name=l151 lab=VSS}
T {decision latch on CLK rising, hold latch driving the output lanes} 1800 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -700 0 0 {name=M12
l=0.5u
w=1.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -730 0 1 {name=l152 lab=EA}
C {lab_pin.sym} 2080 -700 0 0 {name=l153 lab=EA}
C {lab_pin.sym} 2120 -670 0 1 {name=l154 lab=EAT}
C {lab_pin.sym} 2120 -700 0 1 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -700 0 0 {name=M13
l=0.5u
w=1.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 -730 0 1 {name=l156 lab=EB}
C {lab_pin.sym} 2280 -700 0 0 {name=l157 lab=EB}
C {lab_pin.sym} 2320 -670 0 1 {name=l158 lab=EBT}
C {lab_pin.sym} 2320 -700 0 1 {name=l159 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -600 0 0 {name=M14
l=0.5u
w=1.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -630 0 1 {name=l160 lab=EAT}
C {lab_pin.sym} 2080 -600 0 0 {name=l161 lab=EAT}
C {lab_pin.sym} 2120 -570 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 2120 -600 0 1 {name=l163 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -600 0 0 {name=M15
l=0.5u
w=1.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 -630 0 1 {name=l164 lab=EBT}
C {lab_pin.sym} 2280 -600 0 0 {name=l165 lab=EBT}
C {lab_pin.sym} 2320 -570 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 2320 -600 0 1 {name=l167 lab=VSS}
T {emitter trickles, two diodes in series each, hold EA and EB down in power-down} 2000 -800 0 0 0.3 0.3 {}
T {followers in parallel, and the second device of each follower trickle} 2500 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2500 -900 0 0 {name=Q11
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 -930 0 1 {name=l168 lab=VDDA}
C {lab_pin.sym} 2480 -900 0 0 {name=l169 lab=OUTP}
C {lab_pin.sym} 2520 -870 0 1 {name=l170 lab=FP}
C {lab_pin.sym} 2520 -900 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2700 -900 0 0 {name=Q12
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2720 -930 0 1 {name=l172 lab=VDDA}
C {lab_pin.sym} 2680 -900 0 0 {name=l173 lab=OUTN}
C {lab_pin.sym} 2720 -870 0 1 {name=l174 lab=FN}
C {lab_pin.sym} 2720 -900 0 1 {name=l175 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2900 -900 0 0 {name=Q16
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2920 -930 0 1 {name=l176 lab=VDDA}
C {lab_pin.sym} 2880 -900 0 0 {name=l177 lab=OUTP}
C {lab_pin.sym} 2920 -870 0 1 {name=l178 lab=FP}
C {lab_pin.sym} 2920 -900 0 1 {name=l179 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3100 -900 0 0 {name=Q17
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 3120 -930 0 1 {name=l180 lab=VDDA}
C {lab_pin.sym} 3080 -900 0 0 {name=l181 lab=OUTN}
C {lab_pin.sym} 3120 -870 0 1 {name=l182 lab=FN}
C {lab_pin.sym} 3120 -900 0 1 {name=l183 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -700 0 0 {name=M29
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -730 0 1 {name=l184 lab=FPT}
C {lab_pin.sym} 2480 -700 0 0 {name=l185 lab=FPT}
C {lab_pin.sym} 2520 -670 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 2520 -700 0 1 {name=l187 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -700 0 0 {name=M30
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -730 0 1 {name=l188 lab=FNT}
C {lab_pin.sym} 2680 -700 0 0 {name=l189 lab=FNT}
C {lab_pin.sym} 2720 -670 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 2720 -700 0 1 {name=l191 lab=VSS}
