flash5_slice offset at the outer threshold, after its trim search

* Supplies and bias
* Ideal references into diode copies of the tail, cascode and trim unit devices stand in for the bias block.
* The trim reference of 3.2 uA feeds eight units, so that each unit carries 0.4 uA at every temperature.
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

* Differential input around the shared common mode of 1.33 V, set by the searches below
Vdiff diff 0 0.375
Einp vinp cm diff 0 0.5
Einn vinn cm diff 0 -0.5
Vcm cm 0 1.33

* Trim word at mid code 16, clock held low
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

* Start each operating point near its solution. Without the emitter and collector nodes, some mismatch samples
* at -40 C and 125 C lose the npn13G2 thermal nodes to NaN and the operating point fails.
.nodeset v(vbn)=0.45 v(vbc)=0.75 v(vbt)=0.45 v(q)=0 v(qb)={vdd} v(x1.ea)=0.85 v(x1.eb)=0.85 v(x1.outp)=1.45 v(x1.outn)=1.45 v(x1.x1.sb)={vdd} v(x1.x1.rb)={vdd} v(x1.x1.s)=0 v(x1.x1.r)=0 v(x1.x1.sz)={vdd} v(x1.x1.rz)={vdd}

.control
* Declare every variable before the first analysis, so that each one lives in the constant plot
let threshold = 0.375
let supply = 0
let low = 0
let high = 0
let middle = 0
let last = 0
let crossing = 0
let difference = 0
let code = 0
let weight = 0
let trial = 0
let rest = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let best = 0
let index = 0
let candidates = vector(2)
let trim_code = 0
let offset_raw_mv = 0
let offset_mv = 0
let trim_step_mv = 0
let front_gain = 0
let vbc_max_v = 0
let forward = 0
op
let supply = v(vdd)

* Sweep the input over +-50 mV at mid code, bisect the sweep for the sign change of the latch input difference
* and interpolate. A sweep follows its own solution from point to point, where separate operating points
* failed to converge for some mismatch samples at -40 C and 125 C.
dc vdiff 0.325 0.425 2e-4
let difference = v(x1.lp) - v(x1.ln)
let last = length(difference) - 1
if difference[0] >= 0 or difference[last] <= 0
  echo "offset: error: raw offset outside the +-50 mV bracket"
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
let crossing = v(diff)[low] - difference[low] * (v(diff)[high] - v(diff)[low]) / (difference[high] - difference[low])
let offset_raw_mv = (crossing - threshold) * 1e3

* Read the gain from the input to the latch input off the last step of the sweep
let front_gain = (difference[high] - difference[low]) / (v(diff)[high] - v(diff)[low])

* Search the trim code at the ideal threshold, most significant bit first
alter vdiff dc = threshold
let code = 0
let weight = 16
while weight >= 1
  let trial = code + weight
  let rest = trial
  let bit0 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit1 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit2 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let bit3 = rest - 2 * floor(rest / 2)
  let bit4 = floor(rest / 2)
  alter vt0 dc = bit0 * supply
  alter vt1 dc = bit1 * supply
  alter vt2 dc = bit2 * supply
  alter vt3 dc = bit3 * supply
  alter vt4 dc = bit4 * supply
  alter vtb0 dc = (1 - bit0) * supply
  alter vtb1 dc = (1 - bit1) * supply
  alter vtb2 dc = (1 - bit2) * supply
  alter vtb3 dc = (1 - bit3) * supply
  alter vtb4 dc = (1 - bit4) * supply
  op
  * A higher code steers more current into the OUTP load and lowers the latch input difference
  if v(x1.lp) - v(x1.ln) > 0
    let code = trial
  end
  let weight = weight / 2
end

* Keep the code or the next one, whichever leaves the smaller difference
let best = code
if code < 31
  let index = 0
  while index < 2
    let rest = code + index
    let bit0 = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let bit1 = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let bit2 = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let bit3 = rest - 2 * floor(rest / 2)
    let bit4 = floor(rest / 2)
    alter vt0 dc = bit0 * supply
    alter vt1 dc = bit1 * supply
    alter vt2 dc = bit2 * supply
    alter vt3 dc = bit3 * supply
    alter vt4 dc = bit4 * supply
    alter vtb0 dc = (1 - bit0) * supply
    alter vtb1 dc = (1 - bit1) * supply
    alter vtb2 dc = (1 - bit2) * supply
    alter vtb3 dc = (1 - bit3) * supply
    alter vtb4 dc = (1 - bit4) * supply
    op
    let candidates[index] = abs(v(x1.lp) - v(x1.ln))
    let index = index + 1
  end
  if candidates[1] < candidates[0]
    let best = code + 1
  end
end
let trim_code = best
let rest = best
let bit0 = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
let bit1 = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
let bit2 = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
let bit3 = rest - 2 * floor(rest / 2)
let bit4 = floor(rest / 2)
alter vt0 dc = bit0 * supply
alter vt1 dc = bit1 * supply
alter vt2 dc = bit2 * supply
alter vt3 dc = bit3 * supply
alter vt4 dc = bit4 * supply
alter vtb0 dc = (1 - bit0) * supply
alter vtb1 dc = (1 - bit1) * supply
alter vtb2 dc = (1 - bit2) * supply
alter vtb3 dc = (1 - bit3) * supply
alter vtb4 dc = (1 - bit4) * supply

* Sweep the input over +-10 mV with the chosen code and bisect the sweep again
dc vdiff 0.365 0.385 2e-4
let difference = v(x1.lp) - v(x1.ln)
let last = length(difference) - 1
if difference[0] >= 0 or difference[last] <= 0
  echo "offset: error: trimmed offset outside the +-10 mV bracket"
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
let crossing = v(diff)[low] - difference[low] * (v(diff)[high] - v(diff)[low]) / (difference[high] - difference[low])
let offset_mv = (crossing - threshold) * 1e3

* Sweep the input over the whole differential full scale with the chosen code and read the largest
* base-collector forward voltage of the six npn13G2
dc vdiff -0.4 0.4 0.02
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
let forward = vecmax(v(x1.outp) - v(vdda))
if forward > vbc_max_v
  let vbc_max_v = forward
end
let forward = vecmax(v(x1.outn) - v(vdda))
if forward > vbc_max_v
  let vbc_max_v = forward
end

* Take one code step as the move of the threshold to the next code
let rest = best + 1
if best > 30
  let rest = best - 1
end
let bit0 = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
let bit1 = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
let bit2 = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
let bit3 = rest - 2 * floor(rest / 2)
let bit4 = floor(rest / 2)
alter vt0 dc = bit0 * supply
alter vt1 dc = bit1 * supply
alter vt2 dc = bit2 * supply
alter vt3 dc = bit3 * supply
alter vt4 dc = bit4 * supply
alter vtb0 dc = (1 - bit0) * supply
alter vtb1 dc = (1 - bit1) * supply
alter vtb2 dc = (1 - bit2) * supply
alter vtb3 dc = (1 - bit3) * supply
alter vtb4 dc = (1 - bit4) * supply
dc vdiff 0.365 0.385 2e-4
let difference = v(x1.lp) - v(x1.ln)
let last = length(difference) - 1
if difference[0] >= 0 or difference[last] <= 0
  echo "offset: error: stepped threshold outside the +-10 mV bracket"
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
let middle = v(diff)[low] - difference[low] * (v(diff)[high] - v(diff)[low]) / (difference[high] - difference[low])
let trim_step_mv = abs(middle - crossing) * 1e3
print offset_mv offset_raw_mv trim_code trim_step_mv front_gain vbc_max_v
.endc
.end
