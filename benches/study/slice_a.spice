* Slice of candidate (a)
.subckt flash5_slice VINP VINN VTP VTN CLK T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VBN VBC VBT Q QB VDDA VDD VSS
*.PININFO VINP:I VINN:I VTP:I VTN:I CLK:I T0:I T1:I T2:I T3:I T4:I TB0:I TB1:I TB2:I TB3:I TB4:I VBN:I VBC:I VBT:I Q:O QB:O VDDA:B
*+ VDD:B VSS:B
XR1 VDDA OUTN VSS rppd w=1e-6 l=19e-6 m=1 b=0
XR2 VDDA OUTP VSS rppd w=1e-6 l=19e-6 m=1 b=0
XQ1 OUTN VINP EA VSS npn13G2 Nx=1
XQ2 OUTP VTP EA VSS npn13G2 Nx=1
XQ3 OUTP VINN EB VSS npn13G2 Nx=1
XQ4 OUTN VTN EB VSS npn13G2 Nx=1
XM3 EA VBC TA VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM1 TA VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM4 EB VBC TB VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 TB VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMU0 S0 VBT VSS VSS sg13_lv_nmos w=0.35u l=2u ng=1 m=1
XMP0 OUTP T0 S0 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN0 OUTN TB0 S0 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMU1 S1 VBT VSS VSS sg13_lv_nmos w=0.7u l=2u ng=2 m=1
XMP1 OUTP T1 S1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN1 OUTN TB1 S1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMU2 S2 VBT VSS VSS sg13_lv_nmos w=1.4u l=2u ng=4 m=1
XMP2 OUTP T2 S2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN2 OUTN TB2 S2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMU3 S3 VBT VSS VSS sg13_lv_nmos w=2.8u l=2u ng=8 m=1
XMP3 OUTP T3 S3 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN3 OUTN TB3 S3 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMU4 S4 VBT VSS VSS sg13_lv_nmos w=5.6u l=2u ng=16 m=1
XMP4 OUTP T4 S4 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN4 OUTN TB4 S4 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMU5 SF VBT VSS VSS sg13_lv_nmos w=0.35u l=2u ng=1 m=1
XMN5 OUTN VDD SF VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XQ5 VDDA OUTP FP VSS npn13G2 Nx=1
XQ6 VDDA OUTN FN VSS npn13G2 Nx=1
XM5 FP VBN VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XM6 FN VBN VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XM7 FP FP VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=1
XM8 FN FN VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=1
XR3 VDD LP VSS rppd w=0.5e-6 l=6.5e-6 m=1 b=0
XR4 VDD LN VSS rppd w=0.5e-6 l=6.5e-6 m=1 b=0
XM9 LN FP ST VSS sg13_lv_nmos w=4u l=0.26u ng=2 m=1
XM10 LP FN ST VSS sg13_lv_nmos w=4u l=0.26u ng=2 m=1
XM11 ST VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
X1 LP LN CLK Q QB VDD VSS flash5_latch
XM12 EA EA EAT VSS sg13_hv_nmos w=1.0u l=0.5u ng=2 m=1
XM13 EB EB EBT VSS sg13_hv_nmos w=1.0u l=0.5u ng=2 m=1
XM14 EAT EAT VSS VSS sg13_hv_nmos w=1.0u l=0.5u ng=2 m=1
XM15 EBT EBT VSS VSS sg13_hv_nmos w=1.0u l=0.5u ng=2 m=1
.ends

.subckt flash5_latch INP INN CLK Q QB VDD VSS
* Tail, input pair and cross-coupled pair
XM1 TAIL CLK VSS VSS sg13_lv_nmos w=9.35u l=0.13u ng=7 m=1
XM2 DP INP TAIL VSS sg13_lv_nmos w=8.4u l=0.13u ng=7 m=1
XM3 DN INN TAIL VSS sg13_lv_nmos w=8.4u l=0.13u ng=7 m=1
XM4 SB RB DP VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 m=1
XM5 RB SB DN VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 m=1
* Precharge
XM14 SB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM15 RB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM16 DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM17 DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* Skewed S and R inverters
XM6 S SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM7 R RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM20 S SB VDD VDD sg13_lv_pmos w=2.9u l=0.13u ng=3 m=1
XM21 R RB VDD VDD sg13_lv_pmos w=2.9u l=0.13u ng=3 m=1
* Pull-ups of SB and RB
XM18 SB SF VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
XM19 RB RF VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
* Feedback inverters, local to the core
XM32 SF SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM33 RF RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM34 SF SB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM35 RF RB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
* Hold latch and lane drive
XM8 SZ S VSS VSS sg13_lv_nmos w=1.85u l=0.13u ng=2 m=1
XM9 RZ R VSS VSS sg13_lv_nmos w=1.85u l=0.13u ng=2 m=1
XM22 SZ S VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM23 RZ R VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM10 Q R VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3 m=1
XM11 QB S VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3 m=1
XM24 Q SZ VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=8 m=1
XM25 QB RZ VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=8 m=1
XM12 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM13 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM26 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM27 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
