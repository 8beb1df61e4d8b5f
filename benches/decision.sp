flash5_slice decision time at 1 mV past the threshold that its own decisions find

* One transient of 22 clock cycles. Cycle 0 warms up at mid code, cycles 1 to 5 search the trim code
* and cycles 6 to 15 the threshold, one decision a cycle, and cycles 16 to 21 time two decisions
* after full-scale steps. A sample-and-hold on each search bit keeps the decision read late in its cycle.
.param overdrive_up=1m overdrive_down=1m trim_search=1 trim_hold=16
.param period=2n first=1n ramp=20p step=10p
.param ideal=0.375 span=0.1024 base={ideal - span/2}
.func edge(k) {first + k*period}
.func read(k) {edge(k) + 1.35n}
.func change(k) {edge(k) + 1.45n}
.csparam overdrive_up={overdrive_up}
.csparam overdrive_down={overdrive_down}
.csparam period={period}
.csparam first={first}
.csparam base={base}
.csparam span={span}
.csparam ideal={ideal}
.csparam trim_search={trim_search}
.csparam trim_hold={trim_hold}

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

* Search bits: r is high while the bit is on trial, h once it is decided, and b holds the decision.
* The trial of cycle k starts 550 ps before its edge, and the decision is read 1.35 ns after it.
.model sarswitch sw vt=0.5 vh=0.2 ron=10 roff=1e15
.subckt sarbit decision b r h k=1 start=-1
Vr r 0 pwl(0 0 {max(start, change(k-1))} 0 {max(start, change(k-1))+ramp} 1 {change(k)} 1 {change(k)+ramp} 0)
Vh h 0 pwl(0 0 {change(k)} 0 {change(k)+ramp} 1)
Vs s 0 pwl(0 0 {read(k)} 0 {read(k)+10p} 1 {read(k)+40p} 1 {read(k)+50p} 0)
S1 decision b s 0 sarswitch
C1 b 0 100f
.ends

* Read the held decision as 1 for Q high and 0 for Q low
Bhigh high 0 V = 0.5 * (1 + tanh(20 * (v(q) - v(qb)) / {vdd}))
Blow low 0 V = 1 - v(high)

* Trim bits, most significant first: a high decision at the ideal threshold keeps the bit
Xtrim4 high b4 r4 h4 sarbit k=1 start=0
Xtrim3 high b3 r3 h3 sarbit k=2
Xtrim2 high b2 r2 h2 sarbit k=3
Xtrim1 high b1 r1 h1 sarbit k=4
Xtrim0 high b0 r0 h0 sarbit k=5

* Input bits from 51.2 mV down to 0.1 mV: a low decision keeps the bit
Xin9 low c9 s9 g9 sarbit k=6
Xin8 low c8 s8 g8 sarbit k=7
Xin7 low c7 s7 g7 sarbit k=8
Xin6 low c6 s6 g6 sarbit k=9
Xin5 low c5 s5 g5 sarbit k=10
Xin4 low c4 s4 g4 sarbit k=11
Xin3 low c3 s3 g3 sarbit k=12
Xin2 low c2 s2 g2 sarbit k=13
Xin1 low c1 s1 g1 sarbit k=14
Xin0 low c0 s0 g0 sarbit k=15

* Trim word: the search, or the code trim_hold throughout when trim_search is 0
.param hold4={floor(trim_hold/16)} hold3={floor(trim_hold/8)-2*floor(trim_hold/16)}
.param hold2={floor(trim_hold/4)-2*floor(trim_hold/8)} hold1={floor(trim_hold/2)-2*floor(trim_hold/4)}
.param hold0={trim_hold-2*floor(trim_hold/2)}
Bt4 t4 0 V = {vdd} * ({trim_search} * (v(r4) + v(h4) * v(b4)) + {(1 - trim_search) * hold4})
Bt3 t3 0 V = {vdd} * ({trim_search} * (v(r3) + v(h3) * v(b3)) + {(1 - trim_search) * hold3})
Bt2 t2 0 V = {vdd} * ({trim_search} * (v(r2) + v(h2) * v(b2)) + {(1 - trim_search) * hold2})
Bt1 t1 0 V = {vdd} * ({trim_search} * (v(r1) + v(h1) * v(b1)) + {(1 - trim_search) * hold1})
Bt0 t0 0 V = {vdd} * ({trim_search} * (v(r0) + v(h0) * v(b0)) + {(1 - trim_search) * hold0})
Btb4 tb4 0 V = {vdd} - v(t4)
Btb3 tb3 0 V = {vdd} - v(t3)
Btb2 tb2 0 V = {vdd} - v(t2)
Btb1 tb1 0 V = {vdd} - v(t1)
Btb0 tb0 0 V = {vdd} - v(t0)

* Threshold so far: the decided input bits, and the half step that centres the last interval
Bfound found 0 V = {base} + {span/1024} / 2
+ + {span/2} * v(g9) * v(c9) + {span/4} * v(g8) * v(c8) + {span/8} * v(g7) * v(c7) + {span/16} * v(g6) * v(c6)
+ + {span/32} * v(g5) * v(c5) + {span/64} * v(g4) * v(c4) + {span/128} * v(g3) * v(c3) + {span/256} * v(g2) * v(c2)
+ + {span/512} * v(g1) * v(c1) + {span/1024} * v(g0) * v(c0)
Btrial trial 0 V = {base}
+ + {span/2} * (v(s9) + v(g9) * v(c9)) + {span/4} * (v(s8) + v(g8) * v(c8)) + {span/8} * (v(s7) + v(g7) * v(c7))
+ + {span/16} * (v(s6) + v(g6) * v(c6)) + {span/32} * (v(s5) + v(g5) * v(c5)) + {span/64} * (v(s4) + v(g4) * v(c4))
+ + {span/128} * (v(s3) + v(g3) * v(c3)) + {span/256} * (v(s2) + v(g2) * v(c2)) + {span/512} * (v(s1) + v(g1) * v(c1))
+ + {span/1024} * (v(s0) + v(g0) * v(c0))

* Input phases: the ideal threshold while the trim is searched, the trial of the input search, two cycles
* at the low end of full scale, 1 mV over the threshold 500 ps before edge 18, two cycles at the high end,
* and 1 mV under it 500 ps before edge 21
Vpideal pideal 0 pwl(0 1 {change(5)} 1 {change(5)+ramp} 0)
Vpsearch psearch 0 pwl(0 0 {change(5)} 0 {change(5)+ramp} 1 {change(15)} 1 {change(15)+step} 0)
Vplow plow 0 pwl(0 0 {change(15)} 0 {change(15)+step} 1 {edge(18)-500p-step} 1 {edge(18)-500p} 0)
Vpup pup 0 pwl(0 0 {edge(18)-500p-step} 0 {edge(18)-500p} 1 {edge(18)+200p} 1 {edge(18)+200p+step} 0)
Vphigh phigh 0 pwl(0 0 {edge(18)+200p} 0 {edge(18)+200p+step} 1 {edge(21)-500p-step} 1 {edge(21)-500p} 0)
Vpdown pdown 0 pwl(0 0 {edge(21)-500p-step} 0 {edge(21)-500p} 1)
Bdiff diff 0 V = v(pideal) * {ideal} + v(psearch) * v(trial) - 0.4 * v(plow) + 0.4 * v(phigh)
+ + v(pup) * (v(found) + {overdrive_up}) + v(pdown) * (v(found) - {overdrive_down})

* Differential input around the shared common mode of 1.33 V
Einp vinp cm diff 0 0.5
Einn vinn cm diff 0 -0.5
Vcm cm 0 1.33

* Ideal 500 MHz clock, rising through VDD/2 at 1 ns and every period after
Vclk clks 0 pulse(0 {vdd} {first-10p} 20p 20p {period/2-20p} {period})

* Clock leaf on its own supply: two sg13_lv inverters into the slice CLK pin. Its current counts with the slice's.
Vleaf vleaf 0 {vdd}
XMleafn1 clkb clks 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMleafp1 clkb clks vleaf vleaf sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMleafn2 clkd clkb 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMleafp2 clkd clkb vleaf vleaf sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1
Vclkpin clkd clk 0

* Zero-volt sources read the slice's own supply currents, and Vleaf the leaf's, which flows out of it
Vslice_a vdda vdda_slice 0
Vslice_d vdd vdd_slice 0
X1 vinp vinn vtp vtn clk t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vbn vbc vbt q qb vdda_slice vdd_slice 0 flash5_slice

* Longest output lane of the block plan: 480 um of Metal5, 0.2 um wide at a 1.25 um pitch, half of it over
* Metal4, 211 ohm and 77.6 fF by the kit's extraction values, in four sections into three encoder gate inputs
.subckt lane near far vdd
R1 near n1 52.8
C1 n1 0 19.4f
R2 n1 n2 52.8
C2 n2 0 19.4f
R3 n2 n3 52.8
C3 n3 0 19.4f
R4 n3 far 52.8
C4 far 0 19.4f
XMn1 y1 far 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMp1 y1 far vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMn2 y2 far 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMp2 y2 far vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMn3 y3 far 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMp3 y3 far vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends
Xlaneq q qfar vdd lane
Xlaneqb qb qbfar vdd lane

* Start each operating point near its solution. Without the emitter and collector nodes, some mismatch samples
* at -40 C and 125 C lose the npn13G2 thermal nodes to NaN and the operating point fails.
* Without the clock leaf's nodes, the operating point at tt, 27 C fails the same way.
.nodeset v(vbn)=0.45 v(vbc)=0.75 v(vbt)=0.45 v(clkb)={vdd} v(clk)=0 v(q)=0 v(qb)={vdd} v(x1.ea)=0.85 v(x1.eb)=0.85 v(x1.outp)=1.45 v(x1.outn)=1.45

.control
* Declare every variable before the first analysis, so that each one lives in the constant plot
let supply = 0
let half = 0
let stop = first + 22 * period
let before_search = first + 15 * period - 50e-12
let before_up = first + 18 * period - 100e-12
let after_up = first + 19 * period - 100e-12
let before_down = first + 21 * period - 100e-12
let after_down = stop - 100e-12
let edge_from_up = first + 18 * period - 200e-12
let edge_from_down = first + 21 * period - 200e-12
let timed = first + 16 * period
let last_edge = first + 21 * period - 100e-12
let last_edge_end = first + 21 * period + 900e-12
let bit = 0
let value = 0
let undecided = 0
let ones = 0
let trim_code = 0
let threshold = 0
let threshold_mv = 0
let vcm_latch_v = 0
let tdec_up_ps = 2000
let tdec_down_ps = 2000
let tdec_ps = 0
let islice_vdda_ua = 0
let islice_vdd_ua = 0
let ileaf_ua = 0
let islice_ua = 0
let clk_load_ff = 0
let vbc_max_v = 0
let forward = 0

tran 1p $&stop 0 10p
let supply = v(vdd)[0]
let half = supply / 2

* Read the trim code and the threshold that the search settled on, and fail on a bit left between 0 and 1
meas tran trim4 find v(b4) at=$&stop
meas tran trim3 find v(b3) at=$&stop
meas tran trim2 find v(b2) at=$&stop
meas tran trim1 find v(b1) at=$&stop
meas tran trim0 find v(b0) at=$&stop
let bits = vector(15)
let bits[0] = trim0
let bits[1] = trim1
let bits[2] = trim2
let bits[3] = trim3
let bits[4] = trim4
meas tran in9 find v(c9) at=$&stop
meas tran in8 find v(c8) at=$&stop
meas tran in7 find v(c7) at=$&stop
meas tran in6 find v(c6) at=$&stop
meas tran in5 find v(c5) at=$&stop
meas tran in4 find v(c4) at=$&stop
meas tran in3 find v(c3) at=$&stop
meas tran in2 find v(c2) at=$&stop
meas tran in1 find v(c1) at=$&stop
meas tran in0 find v(c0) at=$&stop
let bits[5] = in0
let bits[6] = in1
let bits[7] = in2
let bits[8] = in3
let bits[9] = in4
let bits[10] = in5
let bits[11] = in6
let bits[12] = in7
let bits[13] = in8
let bits[14] = in9
let bit = 0
while bit < 15
  let value = bits[bit]
  if value > 0.1 and value < 0.9
    let undecided = undecided + 1
  end
  let bit = bit + 1
end
if undecided > 0
  echo "decision: error: $&undecided search bits were read between the decisions"
  quit 1
end
let trim_code = trim_hold * (1 - trim_search) + trim_search * (16 * (trim4 gt 0.5) + 8 * (trim3 gt 0.5) + 4 * (trim2 gt 0.5) + 2 * (trim1 gt 0.5) + (trim0 gt 0.5))
let ones = (in9 gt 0.5) + (in8 gt 0.5) + (in7 gt 0.5) + (in6 gt 0.5) + (in5 gt 0.5) + (in4 gt 0.5) + (in3 gt 0.5) + (in2 gt 0.5) + (in1 gt 0.5) + (in0 gt 0.5)
if ones eq 0 or ones eq 10
  echo "decision: error: threshold outside the +-51.2 mV search range"
  quit 1
end
meas tran found_v find v(found) at=$&stop
let threshold = found_v
let threshold_mv = threshold * 1e3

* Fail a search that contradicts itself. With a code inside the range the slice decided high at the ideal
* threshold with that code and low with the next, so its threshold lies below the ideal by less than a step,
* taken as 3 mV. A threshold outside that window means that decisions depend on their history.
if trim_search > 0.5 and trim_code > 0.5 and trim_code < 30.5
  if threshold > ideal + 1e-4 or threshold < ideal - 3e-3
    echo "decision: error: threshold $&threshold_mv mV contradicts the trim search at code $&trim_code"
    quit 1
  end
end

* Take the latch input common mode with the clock low, just before the last search edge
meas tran lp_low find v(x1.lp) at=$&before_search
meas tran ln_low find v(x1.ln) at=$&before_search
let vcm_latch_v = (lp_low + ln_low) / 2

* Average the slice and leaf currents over the six timed cycles
meas tran ianalog avg i(vslice_a) from=$&timed to=$&stop
meas tran idigital avg i(vslice_d) from=$&timed to=$&stop
meas tran ileaf avg i(vleaf) from=$&timed to=$&stop
let islice_vdda_ua = ianalog * 1e6
let islice_vdd_ua = idigital * 1e6
let ileaf_ua = -ileaf * 1e6
let islice_ua = islice_vdda_ua + islice_vdd_ua + ileaf_ua

* Take the charge into the CLK pin on the last rising edge
meas tran clock_charge integ i(vclkpin) from=$&last_edge to=$&last_edge_end
let clk_load_ff = clock_charge / supply * 1e15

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

* Score each timed decision at the end of its period; a wrong or missing one costs a full period.
* Time it from the slice CLK pin, after the leaf, to Q at the slice's end of its lane.
meas tran qbefore_up find v(q) at=$&before_up
meas tran qup find v(q) at=$&after_up
meas tran qbefore_down find v(q) at=$&before_down
meas tran qdown find v(q) at=$&after_down
if qbefore_up < half and qup > half
  meas tran edge_up when v(clk)=half rise=1 from=$&edge_from_up
  meas tran out_up when v(q)=half rise=1 from=$&before_up
  let tdec_up_ps = (out_up - edge_up) * 1e12
end
if qbefore_down > half and qdown < half
  meas tran edge_down when v(clk)=half rise=1 from=$&edge_from_down
  meas tran out_down when v(q)=half fall=1 from=$&before_down
  let tdec_down_ps = (out_down - edge_down) * 1e12
end
let tdec_ps = tdec_up_ps
if tdec_down_ps > tdec_up_ps
  let tdec_ps = tdec_down_ps
end
print tdec_ps tdec_up_ps tdec_down_ps threshold_mv trim_code vcm_latch_v islice_vdda_ua islice_vdd_ua ileaf_ua islice_ua clk_load_ff vbc_max_v
.endc
.end
