* flash5 slice, candidate c, mismatch on the decision path only
.subckt flash5_slice VINP VINN VTP VTN CLK T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VBN VBC VBT Q QB VDDA VDD VSS

* preamp core, tails, trim and emitter trickles as drawn
XR1 VDDA OUTN VSS rppd w=1e-6 l=19e-6 m=1 b=0 mm_ok=0
XR2 VDDA OUTP VSS rppd w=1e-6 l=19e-6 m=1 b=0 mm_ok=0
XQ1 OUTN VINP EA VSS npn13G2 Nx=1 mm_ok=0
XQ2 OUTP VTP EA VSS npn13G2 Nx=1 mm_ok=0
XQ3 OUTP VINN EB VSS npn13G2 Nx=1 mm_ok=0
XQ4 OUTN VTN EB VSS npn13G2 Nx=1 mm_ok=0
XM3 EA VBC TA VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 mm_ok=0
XM1 TA VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1 mm_ok=0
XM4 EB VBC TB VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 mm_ok=0
XM2 TB VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1 mm_ok=0
XMU0 S0 VBT VSS VSS sg13_lv_nmos w=0.35u l=2u ng=1 m=1 mm_ok=0
XMP0 OUTP T0 S0 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 mm_ok=0
XMN0 OUTN TB0 S0 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 mm_ok=0
XMU1 S1 VBT VSS VSS sg13_lv_nmos w=0.7u l=2u ng=2 m=1 mm_ok=0
XMP1 OUTP T1 S1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 mm_ok=0
XMN1 OUTN TB1 S1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 mm_ok=0
XMU2 S2 VBT VSS VSS sg13_lv_nmos w=1.4u l=2u ng=4 m=1 mm_ok=0
XMP2 OUTP T2 S2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 mm_ok=0
XMN2 OUTN TB2 S2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 mm_ok=0
XMU3 S3 VBT VSS VSS sg13_lv_nmos w=2.8u l=2u ng=8 m=1 mm_ok=0
XMP3 OUTP T3 S3 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 mm_ok=0
XMN3 OUTN TB3 S3 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 mm_ok=0
XMU4 S4 VBT VSS VSS sg13_lv_nmos w=5.6u l=2u ng=16 m=1 mm_ok=0
XMP4 OUTP T4 S4 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 mm_ok=0
XMN4 OUTN TB4 S4 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 mm_ok=0
XMU5 SF VBT VSS VSS sg13_lv_nmos w=0.35u l=2u ng=1 m=1 mm_ok=0
XMN5 OUTN VDD SF VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 mm_ok=0
XM12 EA EA EAT VSS sg13_hv_nmos w=1.0u l=0.5u ng=2 m=1 mm_ok=0
XM13 EB EB EBT VSS sg13_hv_nmos w=1.0u l=0.5u ng=2 m=1 mm_ok=0
XM14 EAT EAT VSS VSS sg13_hv_nmos w=1.0u l=0.5u ng=2 m=1 mm_ok=0
XM15 EBT EBT VSS VSS sg13_hv_nmos w=1.0u l=0.5u ng=2 m=1 mm_ok=0

* clock phases
XM30 CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM31 CLKB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM32 CLKD CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM33 CLKD CLKB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* current-mode latch loads
XR5 VDDA LP VSS rppd w=0.5e-6 l=5.5e-6 m=1 b=0
XR6 VDDA LN VSS rppd w=0.5e-6 l=5.5e-6 m=1 b=0

* track pair on the preamp outputs
XQ7 LN OUTP EI VSS npn13G2 Nx=1
XQ8 LP OUTN EI VSS npn13G2 Nx=1

* latch pair
XQ9 LN LP EX VSS npn13G2 Nx=1
XQ10 LP LN EX VSS npn13G2 Nx=1

* clock switches and tails
XM16 EI CLKB TI VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XM17 EX CLK TX VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XM18 TI VBN VSS VSS sg13_lv_nmos w=2.0u l=0.5u ng=2 m=1
XM19 TX VBN VSS VSS sg13_lv_nmos w=4.8u l=0.5u ng=2 m=1

* Keep a small VBN copy on each emitter node while its switch is open. The idle pair stays
* ready to conduct, and its emitter node cannot float up toward VDDA onto the sg13_lv switch.
XM20 EI VBN VSS VSS sg13_lv_nmos w=0.3u l=0.7u ng=1 m=1
XM21 EX VBN VSS VSS sg13_lv_nmos w=0.3u l=0.7u ng=1 m=1

* Hold the emitter nodes down in power-down, when VBN is off, as M12 to M15 do for EA and EB
XM22 EI EI EIT VSS sg13_hv_nmos w=1.0u l=0.5u ng=2 m=1
XM23 EIT EIT VSS VSS sg13_hv_nmos w=1.0u l=0.5u ng=2 m=1
XM24 EX EX EXT VSS sg13_hv_nmos w=1.0u l=0.5u ng=2 m=1
XM25 EXT EXT VSS VSS sg13_hv_nmos w=1.0u l=0.5u ng=2 m=1

* Fire the CMOS latch on the delayed phase CLKD, 117 ps after CLK at ss, -40 C and 59 ps at ff, 125 C,
* so that the current-mode latch has regenerated to tens of millivolts before the CMOS latch samples.
X1 LP LN CLKD Q QB VDD VSS flash5_hv_latch
.ends

* StrongARM latch with sg13_hv_nmos inputs on the VDDA-domain nodes LP and LN, driving the lane
.subckt flash5_hv_latch INP INN CLK Q QB VDD VSS

* input pair and tail
XM1 TAIL CLK VSS VSS sg13_lv_nmos w=5.0u l=0.13u ng=4 m=1
XM2 DP INP TAIL VSS sg13_hv_nmos w=4.0u l=0.45u ng=4 m=1
XM3 DN INN TAIL VSS sg13_hv_nmos w=4.0u l=0.45u ng=4 m=1

* regeneration
XM4 SB RB DP VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 m=1
XM5 RB SB DN VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 m=1

* skewed inverters, pull-down side
XM6 S SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM7 R RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* lane pull-downs
XM10 Q R VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 m=1
XM11 QB S VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 m=1

* keepers, pull-down side
XM12 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM13 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* precharge
XM14 SB CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XM15 RB CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* Hold the losing core node at VDD. Without this pair the loser sags at ff, 125 C, where the
* sg13_hv_nmos inputs are strong, and S and R then rise together.
XM28 SB RB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM29 RB SB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1

* feedback pull-ups
XM18 SB S VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM19 RB R VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* skewed inverters, pull-up side
XM20 S SB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XM21 R RB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* Drive the lane straight from the falling core node, so that Q rises one stage after SB.
* Q falls through R. While SB and RB are precharged, the keepers alone hold Q and QB.
XM24 Q SB VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2 m=1
XM25 QB RB VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2 m=1

* keepers, pull-up side
XM26 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM27 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
