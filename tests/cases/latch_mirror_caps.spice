* Hand-written flash5_latch capacitors, every mirror pair equal, nodes named as Magic names them
.subckt flash5_latch INP INN CLK Q QB VDD VSS
Cw0 sb__a_n1849_36n0 VSS 2.0e-15
Cw1 rb__a_1849_36n0 VSS 2.0e-15
Cw2 s__a_n2485_36n0 VSS 1.0e-15
Cw3 r__a_2485_36n0 VSS 1.0e-15
Cw4 sz__a_n2442_2019n0 VSS 0.5e-15
Cw5 rz__a_2442_2019n0 VSS 0.5e-15
Cw6 dp__a_n1579_n165n0 VSS 0.8e-15
Cw7 dn__a_1579_n165n0 VSS 0.8e-15
Cw8 Q__label3xn0 VSS 1.5e-15
Cw9 QB__label4xn0 VSS 1.5e-15
Cw10 INP__label0xt0 VSS 0.2e-15
Cw11 INN__label1xt0 VSS 0.2e-15
Cw12 sb__a_n1849_36n0 Q__label3xn0 0.3e-15
Cw13 rb__a_1849_36n0 QB__label4xn0 0.3e-15
Cw14 sb__a_n1849_36n0 rb__a_1849_36n0 0.4e-15
Cw15 CLK__label2xn0 sb__a_n1849_36n0 0.1e-15
Cw16 CLK__label2xn0 rb__a_1849_36n0 0.1e-15
.ends flash5_latch
