flash5_trimreg loads a 5-bit trim word at TCLK 50 MHz and reads it back on T4..T0 and TB4..TB0

* Defaults for a run by hand. A caller overrides any of them with .param lines placed after these
* (ngspice keeps the last definition), and adds the models, .temp and the netlists at the top.
.param vdd=1.2
* The word, most significant bit first: T4 = b4 ... T0 = b0
.param b4=1 b3=0 b2=1 b1=1 b0=0
* TCLK edge time and the load of each output, a few small gates
.param tedge=100p cload=4f
.csparam vhalf={vdd/2}

* Supply
Vvdd vdd 0 {vdd}

* TCLK: 0 to VDD, 20 ns period, rising edges at 10, 30, 50, 70 and 90 ns, low again at 100 ns.
* The sixth rising edge would be at 110 ns; the run stops at 109 ns.
Vtclk tclk 0 PULSE(0 {vdd} 10n {tedge} {tedge} {10n-tedge} 20n)

* TDIN changes on the falling TCLK edges (0, 20, 40, 60, 80 ns), so each bit has 10 ns of setup and hold.
* b4 goes in first, so after five rising edges it sits in the last flop, on T4.
Vtdin tdin 0 PWL(0 {b4*vdd} 20n {b4*vdd} {20n+tedge} {b3*vdd} 40n {b3*vdd} {40n+tedge} {b2*vdd}
+ 60n {b2*vdd} {60n+tedge} {b1*vdd} 80n {b1*vdd} {80n+tedge} {b0*vdd})

X1 tclk tdin tdout t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd 0 flash5_trimreg

* Output loads
Ct0 t0 0 {cload}
Ct1 t1 0 {cload}
Ct2 t2 0 {cload}
Ct3 t3 0 {cload}
Ct4 t4 0 {cload}
Ctb0 tb0 0 {cload}
Ctb1 tb1 0 {cload}
Ctb2 tb2 0 {cload}
Ctb3 tb3 0 {cload}
Ctb4 tb4 0 {cload}
Ctdout tdout 0 {cload}

.control
* A 1 ps output grid, 20 ps largest internal step
tran 1p 109n 0 20p

* Put every waveform on the 1 ps grid, so that sample i is at i ps
linearize v(tclk) v(t0) v(t1) v(t2) v(t3) v(t4) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tdout) i(vvdd)

* Average VDD current over the five clock periods from 9 ns to 109 ns, in uA
meas tran idd_avg avg i(vvdd) from=9n to=109n
let idd_ua = -idd_avg * 1e6

* TCLK-to-output delay at each rising edge where an output toggles. TCLK crosses VDD/2 at
* 10 ns + tedge/2 + k x 20 ns; the output's crossing is searched in the 9 ns after it.
* Samples on the far side of VDD/2 are counted, and the crossing interpolated between two samples.
let span = 9000
foreach out t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4
  let dmax = 0
  let dmin = 1e6
  let edge = 0
  while edge < 5
    * TCLK's own crossing, taken from its waveform as the outputs' are
    let start = 10000 + 20000 * edge
    let wave = v(tclk)[start, start + 1000]
    let old = mean(wave lt vhalf) * length(wave)
    let clock = start + old - 1 + (vhalf - wave[old - 1]) / (wave[old] - wave[old - 1])
    let first = floor(clock) + 1
    let wave = v($out)[first, first + span]
    let before = wave[0] gt vhalf
    if before ne (wave[span] gt vhalf)
      * Samples still on the old side, before the crossing
      let old = mean((wave gt vhalf) eq before) * length(wave)
      let delay = first + old - 1 + (vhalf - wave[old - 1]) / (wave[old] - wave[old - 1]) - clock
      if delay > dmax
        let dmax = delay
      end
      if delay < dmin
        let dmin = delay
      end
    end
    let edge = edge + 1
  end
  let dmax_$out = dmax
  let dmin_$out = dmin
end
let tclk_to_t_ps = dmax_t0
let tclk_to_t_min_ps = dmin_t0
foreach out t1 t2 t3 t4
  if dmax_$out > tclk_to_t_ps
    let tclk_to_t_ps = dmax_$out
  end
  if dmin_$out < tclk_to_t_min_ps
    let tclk_to_t_min_ps = dmin_$out
  end
end
let tclk_to_tb_ps = dmax_tb0
let tclk_to_tb_min_ps = dmin_tb0
foreach out tb1 tb2 tb3 tb4
  if dmax_$out > tclk_to_tb_ps
    let tclk_to_tb_ps = dmax_$out
  end
  if dmin_$out < tclk_to_tb_min_ps
    let tclk_to_tb_min_ps = dmin_$out
  end
end

* Logic levels after the last edge, read at 109 ns against VDD/2
let last = 109000
let t4 = v(t4)[last] gt vhalf
let t3 = v(t3)[last] gt vhalf
let t2 = v(t2)[last] gt vhalf
let t1 = v(t1)[last] gt vhalf
let t0 = v(t0)[last] gt vhalf
let tb4 = v(tb4)[last] gt vhalf
let tb3 = v(tb3)[last] gt vhalf
let tb2 = v(tb2)[last] gt vhalf
let tb1 = v(tb1)[last] gt vhalf
let tb0 = v(tb0)[last] gt vhalf
let tdout = v(tdout)[last] gt vhalf
let word = 16 * t4 + 8 * t3 + 4 * t2 + 2 * t1 + t0
* The supply that the run took, to show that a caller's .param vdd reached it
let supply_v = 2 * vhalf
print t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tdout word
print supply_v idd_ua tclk_to_t_ps tclk_to_t_min_ps tclk_to_tb_ps tclk_to_tb_min_ps
.endc
.end
