flash5_latch clock-to-Q, reset, kickback and current at 500 MHz through a clock leaf

* Input common mode of the slice's second stage, differential input of the first run, and the pattern's length
.param vcm={vdd-0.05} vid=10m
.param period=2n edges=16
.csparam period={period}
.csparam edges={edges}

* Supplies: the clock leaf has its own, so that Vdd carries the latch alone
Vdd vdd 0 {vdd}
Vleaf vleaf 0 {vdd}

* Ideal 500 MHz clock, rising at 1 ns and every period after
Vclk clks 0 pulse(0 {vdd} 1n 20p 20p {period/2-20p} {period})

* Clock leaf: two sg13_lv inverters, the last sized for one latch
XMleafn1 clkb clks 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMleafp1 clkb clks vleaf vleaf sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMleafn2 clkd clkb 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMleafp2 clkd clkb vleaf vleaf sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1

* Zero-volt source reads the charge into the latch CLK pin
Vclkpin clkd clk 0

* Pattern ++-- repeated: INP above INN on edges 0 and 1, below on edges 2 and 3, switched 500 ps before an edge
Vsp sp 0 pulse({vcm-vid/2} {vcm+vid/2} {1n-500p} 20p 20p {2*period-20p} {4*period})
Vsn sn 0 pulse({vcm+vid/2} {vcm-vid/2} {1n-500p} 20p 20p {2*period-20p} {4*period})

* Second-stage loads of the slice, R3 and R4, between the sources and the latch inputs
Rinp sp inp 3.4k
Rinn sn inn 3.4k

* Latch with one logic input of load on each output
X1 inp inn clk q qb vdd 0 flash5_latch
Cq q 0 2f
Cqb qb 0 2f

* Start the hold latch low, opposite to the first decision, since its weak keepers have a solution at mid-rail
.ic v(q)=0 v(qb)={vdd}

.control
* Declare every variable before the first analysis, so that each one lives in the constant plot
let supply = 0
let half = 0
let stop = 1e-9 + edges * period
let pass = 0
let k = 0
let edge = 0
let late = 0
let expect = 0
let bad = 0
let change = 0
let delay = 0
let low = 0
let wrong = 0
let worst_up = 0
let worst_down = 0
let tq10_ps = 0
let tq10_up_ps = 0
let tq10_down_ps = 0
let tq1_ps = 0
let tq1_up_ps = 0
let tq1_down_ps = 0
let wrong10 = 0
let wrong1 = 0
let kick_inp_mv = 0
let kick_inn_mv = 0
let kickback_mv = 0
let ivdd_ua = 0
let clk_load_ff = 0

* Start the worst reset far below any reading, so that nodes left above VDD still print as negative
let reset_mv = -1e6

* Run the pattern at 10 mV, then at 1 mV from a fresh start
while pass < 2
  if pass eq 1
    alterparam vid=1m
    reset
  end
  tran 1p $&stop 0 10p
  let supply = v(vdd)[0]
  let half = supply / 2
  let worst_up = 0
  let worst_down = 0
  let wrong = 0

  * Take the largest deviation of each input pin from its source
  let kick_inp_mv = max(kick_inp_mv, vecmax(abs(v(inp) - v(sp))) * 1e3)
  let kick_inn_mv = max(kick_inn_mv, vecmax(abs(v(inn) - v(sn))) * 1e3)

  let k = 0
  while k < edges
    let edge = 1e-9 + k * period
    let late = edge + period - 60p

    * Read the reset nodes as the ideal clock starts to rise, one leaf delay before the CLK pin follows.
    * Later in the rise the pin lifts them above VDD through the precharge devices' gate overlap.
    if k > 0
      meas tran dp_start find v(x1.dp) at=edge
      meas tran dn_start find v(x1.dn) at=edge
      meas tran sb_start find v(x1.sb) at=edge
      meas tran rb_start find v(x1.rb) at=edge
      meas tran s_start find v(x1.s) at=edge
      meas tran r_start find v(x1.r) at=edge
      meas tran sz_start find v(x1.sz) at=edge
      meas tran rz_start find v(x1.rz) at=edge
      let low = min(min(min(dp_start, dn_start), min(sb_start, rb_start)), min(sz_start, rz_start))
      let reset_mv = max(reset_mv, (supply - low) * 1e3)

      * S and R precharge towards VSS, so their shortfall is their height above it
      let reset_mv = max(reset_mv, max(s_start, r_start) * 1e3)
    end

    * Score the decision just before the next edge: Q high on edges 0 and 1 of every four
    meas tran clock_half when v(clk)=half rise=1 from=edge-100p to=edge+500p
    meas tran q_late find v(q) at=late
    meas tran qb_late find v(qb) at=late
    let expect = (k % 4) lt 2
    let bad = ((q_late gt half) ne expect) or ((qb_late gt half) eq expect)
    let wrong = wrong + bad

    * Time the edges where the decision changes, from the CLK pin to the later of Q and QB
    let change = (k gt 0) and ((k % 2) eq 0)
    let delay = 0
    if bad
      let delay = period * 1e12
    else
      if change
        * A crossing that is missing, or came before the pin rose, leaves the whole window
        let q_cross = late
        let qb_cross = late
        meas tran q_cross when v(q)=half cross=last from=clock_half to=late
        meas tran qb_cross when v(qb)=half cross=last from=clock_half to=late
        let delay = (max(q_cross, qb_cross) - clock_half) * 1e12
      end
    end
    echo "pass $&pass edge $&k: delay $&delay ps, Q $&q_late V, QB $&qb_late V"

    * Keep the worst edge of each polarity, up where Q should end high
    if expect
      let worst_up = max(worst_up, delay)
    else
      let worst_down = max(worst_down, delay)
    end
    let k = k + 1
  end

  * Keep the current and the clock load of the 10 mV run, over its whole periods and its last rising edge
  if pass eq 0
    let tq10_up_ps = worst_up
    let tq10_down_ps = worst_down
    let tq10_ps = max(worst_up, worst_down)
    let wrong10 = wrong
    meas tran ivdd_mean avg i(vdd) from=1n to=stop
    let ivdd_ua = -ivdd_mean * 1e6
    meas tran clock_charge integ i(vclkpin) from=stop-period-100p to=stop-period+900p
    let clk_load_ff = clock_charge / supply * 1e15
  else
    let tq1_up_ps = worst_up
    let tq1_down_ps = worst_down
    let tq1_ps = max(worst_up, worst_down)
    let wrong1 = wrong
  end
  let pass = pass + 1
end
let kickback_mv = max(kick_inp_mv, kick_inn_mv)

echo "tq10_ps = $&tq10_ps"
echo "tq10_up_ps = $&tq10_up_ps"
echo "tq10_down_ps = $&tq10_down_ps"
echo "tq1_ps = $&tq1_ps"
echo "tq1_up_ps = $&tq1_up_ps"
echo "tq1_down_ps = $&tq1_down_ps"
echo "wrong10 = $&wrong10"
echo "wrong1 = $&wrong1"
echo "reset_mv = $&reset_mv"
echo "kick_inp_mv = $&kick_inp_mv"
echo "kick_inn_mv = $&kick_inn_mv"
echo "kickback_mv = $&kickback_mv"
echo "ivdd_ua = $&ivdd_ua"
echo "clk_load_ff = $&clk_load_ff"
.endc
.end
