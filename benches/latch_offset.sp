flash5_latch input-referred offset from its own decisions

* Search bracket, step count and the sign of the decision before the judged edge
.param bracket=120m steps=14 previous=-1
.csparam bracket={bracket}
.csparam steps={steps}
.csparam previous={previous}

* Supply
Vdd vdd 0 {vdd}

* 500 MHz pulse, rising through VDD/2 at 1, 3 and 5 ns, into a leaf of two inverters that drives CLK
Vclock clock 0 pulse(0 {vdd} 0.99n 20p 20p 0.98n 2n)
XMleafn1 clockb clock 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMleafp1 clockb clock vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMleafn2 clk clockb 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMleafp2 clk clockb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1

* Differential input around a common mode of VDD - 50 mV, set by the search below
Vdiff diff 0 0
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5
Vcm cm 0 {vdd-0.05}

* Latch with one logic input of load on each output
X1 inp inn clk q qb vdd 0 flash5_latch
Cq q 0 2f
Cqb qb 0 2f

.control
* Declare every variable before the first analysis, so that each one lives in the constant plot
let low = -bracket
let high = bracket
let middle = 0
let step = 0
let supply = 0
let first = -previous * bracket
let second = previous * bracket
let first_window = 0
let second_window = 0
let first_decision = 0
let second_decision = 0
let judged = 0
let offset_mv = 0
op
let supply = v(vdd)

* Bisect the bracket by decisions. Each step is one transient of three edges, judged at the last.
* The first two edges take the bracket ends and must decide accordingly, or the offset lies outside
* the bracket and the run stops. The latch remembers its last decision a little, so the judged edge
* always follows the same one, of the sign of previous, and that memory moves every reading alike.
while step < steps
  let middle = (low + high) / 2
  alter vdiff pwl = [ 0 $&first 2.2n $&first 2.22n $&second 4.2n $&second 4.22n $&middle ]
  tran 1p 5.9n 0 10p

  * Average Q - QB over the last 100 ps of each bracket edge's high phase
  let first_window = (time ge 1.8e-9) * (time le 1.9e-9)
  let second_window = (time ge 3.8e-9) * (time le 3.9e-9)
  let first_decision = mean((v(q) - v(qb)) * first_window) / mean(first_window)
  let second_decision = mean((v(q) - v(qb)) * second_window) / mean(second_window)

  * Stop unless both bracket edges decided fully and each the way its input points
  if first_decision * (-previous) < supply / 2 or second_decision * previous < supply / 2
    echo "latch_offset: error: offset outside the search bracket at step $&step"
    quit 1
  end

  * Keep the half where the decision changes sign; Q above QB is a high decision
  let judged = v(q)[length(v(q)) - 1] - v(qb)[length(v(qb)) - 1]
  if judged > 0
    let high = middle
  else
    let low = middle
  end
  echo "step $&step: $&middle V decides $&judged V"
  let step = step + 1
end

* Take the middle of the last interval as the input difference INP - INN at which the decision turns
let offset_mv = (low + high) / 2 * 1e3
print offset_mv
.endc
.end
