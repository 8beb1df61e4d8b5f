flash5_slice in power-down, with the inputs high

* Supplies, and the bias lines that the bias block pulls to VSS while PD is high
Vdda vdda 0 {vdda}
Vdd vdd 0 {vdd}
Vbn vbn 0 0
Vbc vbc 0 0
Vbt vbt 0 0

* Both inputs and both taps at VDDA, as a CTLE powered down beside flash5 leaves them
Vinp vinp 0 {vdda}
Vinn vinn 0 {vdda}
Vtp vtp 0 {vdda}
Vtn vtn 0 {vdda}

* Trim word at mid code 16, clock stopped low
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}
Vtb0 tb0 0 {vdd}
Vtb1 tb1 0 {vdd}
Vtb2 tb2 0 {vdd}
Vtb3 tb3 0 {vdd}
Vtb4 tb4 0 0
Vclk clk 0 0

X1 vinp vinn vtp vtn clk t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vbn vbc vbt q qb vdda vdd 0 flash5_slice

.control
* Write every node voltage of each operating point; benches/lv_voltage.py reads them against the netlist
set filetype=ascii
let top = 0
op
write powerdown_vdda.raw all

* Hold the inputs and taps at the top of the input range, 1.33 V + 0.2 V + 25 mV
alter vinp dc = 1.555
alter vinn dc = 1.555
alter vtp dc = 1.555
alter vtn dc = 1.555
op
write powerdown_top.raw all

* Take VDD away with the inputs back at VDDA, as a VDDA-first ramp leaves the slice
let top = v(vdda)
alter vinp dc = top
alter vinn dc = top
alter vtp dc = top
alter vtn dc = top
alter vdd dc = 0
alter vt4 dc = 0
alter vtb0 dc = 0
alter vtb1 dc = 0
alter vtb2 dc = 0
alter vtb3 dc = 0
op
write powerdown_vdd_off.raw all
.endc
.end
