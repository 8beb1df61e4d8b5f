flash5_slice decision time at 1 mV overdrive after a full-scale step

* Overdrive past the threshold for the rising and the falling decision
.param overdrive_up=1m overdrive_down=1m
.csparam overdrive_up={overdrive_up}
.csparam overdrive_down={overdrive_down}

* Supplies and bias
* Ideal references into diode copies of the tail, cascode and trim unit devices stand in for the bias block.
Vdda vdda 0 {vdda}
Vdd vdd 0 {vdd}
Iref vdda vbn 30u
XMref vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
Icas vdda vbc 30u
XMcas vbc vbc 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
Itrim vdda vbt 3.2u
XMtrim vbt vbt 0 0 sg13_lv_nmos w=2.8u l=2u ng=8 m=1

* Taps 31 and 1 of the ladder from 1.13 V to 1.53 V, threshold 375 mV
Vtp vtp 0 1.5175
Vtn vtn 0 1.1425

* Differential input around the shared common mode of 1.33 V, set by the search and the steps below
Vdiff diff 0 0.375
Einp vinp cm diff 0 0.5
Einn vinn cm diff 0 -0.5
Vcm cm 0 1.33

* Trim word at mid code 16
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

* Ideal 500 MHz clock, rising through VDD/2 at 1, 3, 5, 7 and 9 ns
Vclk clks 0 pulse(0 {vdd} 0.99n 20p 20p 0.98n 2n)

* Clock leaf on its own supply: two sg13_lv inverters into the slice CLK pin, which reaches the latch tail directly
Vleaf vleaf 0 {vdd}
XMleafn1 clkb clks 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMleafp1 clkb clks vleaf vleaf sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMleafn2 clk clkb 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMleafp2 clk clkb vleaf vleaf sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1

* Zero-volt sources read the slice's own supply currents
Vslice_a vdda vdda_slice 0
Vslice_d vdd vdd_slice 0
X1 vinp vinn vtp vtn clk t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vbn vbc vbt q qb vdda_slice vdd_slice 0 flash5_slice
Cq q 0 5f
Cqb qb 0 5f

* Start each operating point near its solution. Without the emitter and collector nodes, some mismatch samples
* at -40 C and 125 C lose the npn13G2 thermal nodes to NaN and the operating point fails.
* Without the clock leaf's nodes, the operating point at tt, 27 C fails the same way.
.nodeset v(vbn)=0.45 v(vbc)=0.75 v(vbt)=0.45 v(clkb)={vdd} v(clk)=0 v(q)=0 v(qb)={vdd} v(x1.ea)=0.85 v(x1.eb)=0.85 v(x1.outp)=1.45 v(x1.outn)=1.45

.control
* Declare every variable before the first analysis, so that each one lives in the constant plot
let low = 0
let high = 0
let middle = 0
let difference = 0
let last = 0
let threshold = 0
let up = 0
let down = 0
let supply = 0
let vcm_latch_v = 0
let tdec_up_ps = 2000
let tdec_down_ps = 2000
let tdec_ps = 0
let threshold_mv = 0
let period = 2e-9
let islice_vdda_ua = 0
let islice_vdd_ua = 0
let islice_ua = 0
let vbc_max_v = 0
let forward = 0

* Find the threshold with the clock held low: sweep +-50 mV around 375 mV and bisect the sweep
alter vclk pulse = [ 0 0 0.99n 20p 20p 0.98n 2n ]
op
let supply = v(vdd)
dc vdiff 0.325 0.425 2e-4
let difference = v(x1.lp) - v(x1.ln)
let last = length(difference) - 1
if difference[0] >= 0 or difference[last] <= 0
  echo "decision: error: threshold outside the +-50 mV bracket"
  quit 1
end
let low = 0
let high = last
while high - low > 1
  let middle = floor((low + high) / 2)
  if difference[middle] > 0
    let high = middle
  else
    let low = middle
  end
end
let threshold = v(diff)[low] - difference[low] * (v(diff)[high] - v(diff)[low]) / (difference[high] - difference[low])
let threshold_mv = threshold * 1e3
alter vdiff dc = threshold
op
let vcm_latch_v = (v(x1.lp) + v(x1.ln)) / 2

* Step from the opposite full scale to threshold +1 mV 500 ps before the edge at 5 ns, and after
* a full-scale decision at 7 ns to threshold -1 mV 500 ps before the edge at 9 ns
let up = threshold + overdrive_up
let down = threshold - overdrive_down
alter vclk pulse = [ 0 $&supply 0.99n 20p 20p 0.98n 2n ]
alter vdiff pwl = [ 0 -0.4 4.49n -0.4 4.5n $&up 5.2n $&up 5.21n 0.4 8.49n 0.4 8.5n $&down ]
tran 1p 11n 0 10p

* Average the slice currents over the five clock periods from 1 ns to 11 ns, without the leaf's
meas tran ianalog avg i(vslice_a) from=1n to=11n
meas tran idigital avg i(vslice_d) from=1n to=11n
let islice_vdda_ua = ianalog * 1e6
let islice_vdd_ua = idigital * 1e6
let islice_ua = islice_vdda_ua + islice_vdd_ua

* Read the largest base-collector forward voltage of the six npn13G2 over the run, full-scale steps included
let forward = vecmax(v(vinp) - v(x1.outn))
let vbc_max_v = forward
let forward = vecmax(v(vtn) - v(x1.outn))
if forward > vbc_max_v
  let vbc_max_v = forward
end
let forward = vecmax(v(vinn) - v(x1.outp))
if forward > vbc_max_v
  let vbc_max_v = forward
end
let forward = vecmax(v(vtp) - v(x1.outp))
if forward > vbc_max_v
  let vbc_max_v = forward
end
let forward = vecmax(v(x1.outp) - v(vdda_slice))
if forward > vbc_max_v
  let vbc_max_v = forward
end
let forward = vecmax(v(x1.outn) - v(vdda_slice))
if forward > vbc_max_v
  let vbc_max_v = forward
end

* Score each decision at the end of its period; a wrong or missing one costs a full period.
* Time it from the slice CLK pin, after the leaf.
meas tran qbefore_up find v(q) at=4.9n
meas tran qup find v(q) at=6.9n
meas tran qbefore_down find v(q) at=8.9n
meas tran qdown find v(q) at=10.9n
if qbefore_up < supply / 2 and qup > supply / 2
  meas tran edge_up when v(clk)=supply/2 rise=3
  meas tran out_up when v(q)=supply/2 rise=1 from=5n
  let tdec_up_ps = (out_up - edge_up) * 1e12
end
if qbefore_down > supply / 2 and qdown < supply / 2
  meas tran edge_down when v(clk)=supply/2 rise=5
  meas tran out_down when v(q)=supply/2 fall=1 from=9n
  let tdec_down_ps = (out_down - edge_down) * 1e12
end
let tdec_ps = tdec_up_ps
if tdec_down_ps > tdec_up_ps
  let tdec_ps = tdec_down_ps
end
print tdec_ps tdec_up_ps tdec_down_ps vcm_latch_v threshold_mv islice_vdda_ua islice_vdd_ua islice_ua vbc_max_v
.endc
.end
