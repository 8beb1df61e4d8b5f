rppdladder tap error from the ideal division

* The ladder has no supply: its ends take the flash5 reference, 0.4 V centred on the shared common mode of 1.33 V
Vrn vrn 0 1.13
Vrp vrp 0 1.53
X1 vrn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vrp 0 rppdladder

.control
op
* Error of each tap from the ideal division, in units of one segment's voltage
let segment = (v(vrp) - v(vrn)) / 32
let errors = vector(31)
let errors[0] = (v(tap1) - v(vrn)) / segment - 1
let errors[1] = (v(tap2) - v(vrn)) / segment - 2
let errors[2] = (v(tap3) - v(vrn)) / segment - 3
let errors[3] = (v(tap4) - v(vrn)) / segment - 4
let errors[4] = (v(tap5) - v(vrn)) / segment - 5
let errors[5] = (v(tap6) - v(vrn)) / segment - 6
let errors[6] = (v(tap7) - v(vrn)) / segment - 7
let errors[7] = (v(tap8) - v(vrn)) / segment - 8
let errors[8] = (v(tap9) - v(vrn)) / segment - 9
let errors[9] = (v(tap10) - v(vrn)) / segment - 10
let errors[10] = (v(tap11) - v(vrn)) / segment - 11
let errors[11] = (v(tap12) - v(vrn)) / segment - 12
let errors[12] = (v(tap13) - v(vrn)) / segment - 13
let errors[13] = (v(tap14) - v(vrn)) / segment - 14
let errors[14] = (v(tap15) - v(vrn)) / segment - 15
let errors[15] = (v(tap16) - v(vrn)) / segment - 16
let errors[16] = (v(tap17) - v(vrn)) / segment - 17
let errors[17] = (v(tap18) - v(vrn)) / segment - 18
let errors[18] = (v(tap19) - v(vrn)) / segment - 19
let errors[19] = (v(tap20) - v(vrn)) / segment - 20
let errors[20] = (v(tap21) - v(vrn)) / segment - 21
let errors[21] = (v(tap22) - v(vrn)) / segment - 22
let errors[22] = (v(tap23) - v(vrn)) / segment - 23
let errors[23] = (v(tap24) - v(vrn)) / segment - 24
let errors[24] = (v(tap25) - v(vrn)) / segment - 25
let errors[25] = (v(tap26) - v(vrn)) / segment - 26
let errors[26] = (v(tap27) - v(vrn)) / segment - 27
let errors[27] = (v(tap28) - v(vrn)) / segment - 28
let errors[28] = (v(tap29) - v(vrn)) / segment - 29
let errors[29] = (v(tap30) - v(vrn)) / segment - 30
let errors[30] = (v(tap31) - v(vrn)) / segment - 31
let tap_error_seg = vecmax(abs(errors))
let mid_error_seg = errors[15]
print tap_error_seg mid_error_seg
.endc
.end
