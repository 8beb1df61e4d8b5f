* Two-level netlist for tests/test_lv_voltage.py, written by hand
.subckt inner A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt outer IN OUT VDD VSS
XM2 OUT IN VDD VDD sg13_lv_pmos w=1u
+ l=0.13u ng=1 m=1
XQ1 VDD IN MID VSS npn13G2 Nx=1
X1 MID OUT VSS inner
.ends
