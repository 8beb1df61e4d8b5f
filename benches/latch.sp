flash5_latch clock-to-Q, decisions and VDD current at 500 MHz

* Defaults, which a caller overrides with a later .param line
.param vdd=1.2 vcm=0.9 vid=0.01
.param period=2n edges=9
.csparam period={period}
.csparam edges={edges}

* Supply and clock
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 20p 20p {period/2-20p} {period})

* Input pair flips sign 500 ps before every rising edge, INP above INN at edge 0
Vinp inp 0 pulse({vcm+vid/2} {vcm-vid/2} {1n+period-500p} 20p 20p {period-20p} {2*period})
Vinn inn 0 pulse({vcm-vid/2} {vcm+vid/2} {1n+period-500p} 20p 20p {period-20p} {2*period})

* Latch with one logic input of load on each output
X1 inp inn clk q qb vdd 0 flash5_latch
Cq q 0 2f
Cqb qb 0 2f

* Start the hold latch opposite to the first decision, so that Q toggles at every edge
.ic v(q)=0 v(qb)={vdd}

* Stop after a count of clock periods; the pulse corners set the breakpoints
.tran 1p {1n+edges*period} 0 10p

.control
* Keep the run on one thread; the OSDI models otherwise take every core
set num_threads=1
run
let half = v(vdd)[0] / 2
let tq = 0
let wrong = 0

* Measure every edge from the point where CLK crosses VDD/2, 10 ps into its rise
let k = 0
while k < edges
  let edge = 1.01e-9 + k * period
  let late = edge + period - 60p
  let tqcross = late
  let tqbcross = late
  meas tran tqcross when v(q)=half from=edge to=late cross=last
  meas tran tqbcross when v(qb)=half from=edge to=late cross=last
  meas tran qlate find v(q) at=late
  meas tran qblate find v(qb) at=late

  * Expect Q high on even edges
  * A wrong decision counts as one full period, and a missing crossing as the whole window
  let expect = (k % 2) eq 0
  let bad = ((qlate gt half) ne expect) or ((qblate gt half) eq expect)
  let delay = (max(tqcross, tqbcross) - edge) * 1e12
  if bad
    let delay = period * 1e12
  end
  echo "edge $&k: delay $&delay ps, Q $&qlate V, QB $&qblate V"
  let wrong = wrong + bad
  let tq = max(tq, delay)
  let k = k + 1
end

* Average the supply over the whole periods of the measured edges
meas tran iavg avg i(vdd) from=1n to=1n+edges*period
let ivdd = -iavg * 1e6
echo "tq_ps = $&tq"
echo "wrong = $&wrong"
echo "ivdd_ua = $&ivdd"
.endc
.end
