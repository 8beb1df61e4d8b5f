flash5_ladder settling after a kick on every tap

* The ladder has no supply: its ends take the flash5 reference, 0.4 V centred on the shared common mode of 1.33 V
Vrp vrp 0 1.53
Vrn vrn 0 1.13

X1 vrp vrn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ tap29 tap30 tap31 0 flash5_ladder

* Kick 1 fC into every tap at each rising clock edge: 50 uA for 10 ps with 10 ps edges, every 2 ns
I1 0 tap1 PULSE(0 50u 1n 10p 10p 10p 2n)
I2 0 tap2 PULSE(0 50u 1n 10p 10p 10p 2n)
I3 0 tap3 PULSE(0 50u 1n 10p 10p 10p 2n)
I4 0 tap4 PULSE(0 50u 1n 10p 10p 10p 2n)
I5 0 tap5 PULSE(0 50u 1n 10p 10p 10p 2n)
I6 0 tap6 PULSE(0 50u 1n 10p 10p 10p 2n)
I7 0 tap7 PULSE(0 50u 1n 10p 10p 10p 2n)
I8 0 tap8 PULSE(0 50u 1n 10p 10p 10p 2n)
I9 0 tap9 PULSE(0 50u 1n 10p 10p 10p 2n)
I10 0 tap10 PULSE(0 50u 1n 10p 10p 10p 2n)
I11 0 tap11 PULSE(0 50u 1n 10p 10p 10p 2n)
I12 0 tap12 PULSE(0 50u 1n 10p 10p 10p 2n)
I13 0 tap13 PULSE(0 50u 1n 10p 10p 10p 2n)
I14 0 tap14 PULSE(0 50u 1n 10p 10p 10p 2n)
I15 0 tap15 PULSE(0 50u 1n 10p 10p 10p 2n)
I16 0 tap16 PULSE(0 50u 1n 10p 10p 10p 2n)
I17 0 tap17 PULSE(0 50u 1n 10p 10p 10p 2n)
I18 0 tap18 PULSE(0 50u 1n 10p 10p 10p 2n)
I19 0 tap19 PULSE(0 50u 1n 10p 10p 10p 2n)
I20 0 tap20 PULSE(0 50u 1n 10p 10p 10p 2n)
I21 0 tap21 PULSE(0 50u 1n 10p 10p 10p 2n)
I22 0 tap22 PULSE(0 50u 1n 10p 10p 10p 2n)
I23 0 tap23 PULSE(0 50u 1n 10p 10p 10p 2n)
I24 0 tap24 PULSE(0 50u 1n 10p 10p 10p 2n)
I25 0 tap25 PULSE(0 50u 1n 10p 10p 10p 2n)
I26 0 tap26 PULSE(0 50u 1n 10p 10p 10p 2n)
I27 0 tap27 PULSE(0 50u 1n 10p 10p 10p 2n)
I28 0 tap28 PULSE(0 50u 1n 10p 10p 10p 2n)
I29 0 tap29 PULSE(0 50u 1n 10p 10p 10p 2n)
I30 0 tap30 PULSE(0 50u 1n 10p 10p 10p 2n)
I31 0 tap31 PULSE(0 50u 1n 10p 10p 10p 2n)

.control
* Run ten clock periods with the step bounded at 10 ps
tran 10p 21n 0 10p
* Compare the last period with the ladder before the first kick, tap by tap
let peak = vector(31)
let residual = vector(31)
meas tran base1 find v(tap1) at=0.9n
meas tran top1 max v(tap1) from=19n to=20.99n
meas tran end1 find v(tap1) at=20.99n
let peak[0] = top1 - base1
let residual[0] = abs(end1 - base1)
meas tran base2 find v(tap2) at=0.9n
meas tran top2 max v(tap2) from=19n to=20.99n
meas tran end2 find v(tap2) at=20.99n
let peak[1] = top2 - base2
let residual[1] = abs(end2 - base2)
meas tran base3 find v(tap3) at=0.9n
meas tran top3 max v(tap3) from=19n to=20.99n
meas tran end3 find v(tap3) at=20.99n
let peak[2] = top3 - base3
let residual[2] = abs(end3 - base3)
meas tran base4 find v(tap4) at=0.9n
meas tran top4 max v(tap4) from=19n to=20.99n
meas tran end4 find v(tap4) at=20.99n
let peak[3] = top4 - base4
let residual[3] = abs(end4 - base4)
meas tran base5 find v(tap5) at=0.9n
meas tran top5 max v(tap5) from=19n to=20.99n
meas tran end5 find v(tap5) at=20.99n
let peak[4] = top5 - base5
let residual[4] = abs(end5 - base5)
meas tran base6 find v(tap6) at=0.9n
meas tran top6 max v(tap6) from=19n to=20.99n
meas tran end6 find v(tap6) at=20.99n
let peak[5] = top6 - base6
let residual[5] = abs(end6 - base6)
meas tran base7 find v(tap7) at=0.9n
meas tran top7 max v(tap7) from=19n to=20.99n
meas tran end7 find v(tap7) at=20.99n
let peak[6] = top7 - base7
let residual[6] = abs(end7 - base7)
meas tran base8 find v(tap8) at=0.9n
meas tran top8 max v(tap8) from=19n to=20.99n
meas tran end8 find v(tap8) at=20.99n
let peak[7] = top8 - base8
let residual[7] = abs(end8 - base8)
meas tran base9 find v(tap9) at=0.9n
meas tran top9 max v(tap9) from=19n to=20.99n
meas tran end9 find v(tap9) at=20.99n
let peak[8] = top9 - base9
let residual[8] = abs(end9 - base9)
meas tran base10 find v(tap10) at=0.9n
meas tran top10 max v(tap10) from=19n to=20.99n
meas tran end10 find v(tap10) at=20.99n
let peak[9] = top10 - base10
let residual[9] = abs(end10 - base10)
meas tran base11 find v(tap11) at=0.9n
meas tran top11 max v(tap11) from=19n to=20.99n
meas tran end11 find v(tap11) at=20.99n
let peak[10] = top11 - base11
let residual[10] = abs(end11 - base11)
meas tran base12 find v(tap12) at=0.9n
meas tran top12 max v(tap12) from=19n to=20.99n
meas tran end12 find v(tap12) at=20.99n
let peak[11] = top12 - base12
let residual[11] = abs(end12 - base12)
meas tran base13 find v(tap13) at=0.9n
meas tran top13 max v(tap13) from=19n to=20.99n
meas tran end13 find v(tap13) at=20.99n
let peak[12] = top13 - base13
let residual[12] = abs(end13 - base13)
meas tran base14 find v(tap14) at=0.9n
meas tran top14 max v(tap14) from=19n to=20.99n
meas tran end14 find v(tap14) at=20.99n
let peak[13] = top14 - base14
let residual[13] = abs(end14 - base14)
meas tran base15 find v(tap15) at=0.9n
meas tran top15 max v(tap15) from=19n to=20.99n
meas tran end15 find v(tap15) at=20.99n
let peak[14] = top15 - base15
let residual[14] = abs(end15 - base15)
meas tran base16 find v(tap16) at=0.9n
meas tran top16 max v(tap16) from=19n to=20.99n
meas tran end16 find v(tap16) at=20.99n
let peak[15] = top16 - base16
let residual[15] = abs(end16 - base16)
meas tran base17 find v(tap17) at=0.9n
meas tran top17 max v(tap17) from=19n to=20.99n
meas tran end17 find v(tap17) at=20.99n
let peak[16] = top17 - base17
let residual[16] = abs(end17 - base17)
meas tran base18 find v(tap18) at=0.9n
meas tran top18 max v(tap18) from=19n to=20.99n
meas tran end18 find v(tap18) at=20.99n
let peak[17] = top18 - base18
let residual[17] = abs(end18 - base18)
meas tran base19 find v(tap19) at=0.9n
meas tran top19 max v(tap19) from=19n to=20.99n
meas tran end19 find v(tap19) at=20.99n
let peak[18] = top19 - base19
let residual[18] = abs(end19 - base19)
meas tran base20 find v(tap20) at=0.9n
meas tran top20 max v(tap20) from=19n to=20.99n
meas tran end20 find v(tap20) at=20.99n
let peak[19] = top20 - base20
let residual[19] = abs(end20 - base20)
meas tran base21 find v(tap21) at=0.9n
meas tran top21 max v(tap21) from=19n to=20.99n
meas tran end21 find v(tap21) at=20.99n
let peak[20] = top21 - base21
let residual[20] = abs(end21 - base21)
meas tran base22 find v(tap22) at=0.9n
meas tran top22 max v(tap22) from=19n to=20.99n
meas tran end22 find v(tap22) at=20.99n
let peak[21] = top22 - base22
let residual[21] = abs(end22 - base22)
meas tran base23 find v(tap23) at=0.9n
meas tran top23 max v(tap23) from=19n to=20.99n
meas tran end23 find v(tap23) at=20.99n
let peak[22] = top23 - base23
let residual[22] = abs(end23 - base23)
meas tran base24 find v(tap24) at=0.9n
meas tran top24 max v(tap24) from=19n to=20.99n
meas tran end24 find v(tap24) at=20.99n
let peak[23] = top24 - base24
let residual[23] = abs(end24 - base24)
meas tran base25 find v(tap25) at=0.9n
meas tran top25 max v(tap25) from=19n to=20.99n
meas tran end25 find v(tap25) at=20.99n
let peak[24] = top25 - base25
let residual[24] = abs(end25 - base25)
meas tran base26 find v(tap26) at=0.9n
meas tran top26 max v(tap26) from=19n to=20.99n
meas tran end26 find v(tap26) at=20.99n
let peak[25] = top26 - base26
let residual[25] = abs(end26 - base26)
meas tran base27 find v(tap27) at=0.9n
meas tran top27 max v(tap27) from=19n to=20.99n
meas tran end27 find v(tap27) at=20.99n
let peak[26] = top27 - base27
let residual[26] = abs(end27 - base27)
meas tran base28 find v(tap28) at=0.9n
meas tran top28 max v(tap28) from=19n to=20.99n
meas tran end28 find v(tap28) at=20.99n
let peak[27] = top28 - base28
let residual[27] = abs(end28 - base28)
meas tran base29 find v(tap29) at=0.9n
meas tran top29 max v(tap29) from=19n to=20.99n
meas tran end29 find v(tap29) at=20.99n
let peak[28] = top29 - base29
let residual[28] = abs(end29 - base29)
meas tran base30 find v(tap30) at=0.9n
meas tran top30 max v(tap30) from=19n to=20.99n
meas tran end30 find v(tap30) at=20.99n
let peak[29] = top30 - base30
let residual[29] = abs(end30 - base30)
meas tran base31 find v(tap31) at=0.9n
meas tran top31 max v(tap31) from=19n to=20.99n
meas tran end31 find v(tap31) at=20.99n
let peak[30] = top31 - base31
let residual[30] = abs(end31 - base31)
let kick_peak_mv = vecmax(peak) * 1000
let kick_residual_mv = vecmax(residual) * 1000
let memory_pct = 100 * kick_residual_mv / kick_peak_mv
print kick_peak_mv kick_residual_mv memory_pct
.endc
.end
