flash5_preamp small-signal gain at the threshold of comparator 31

* Supplies and tail reference
Vdda vdda 0 {vdda}
Iref vdda vbn 35u
XMref vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* Taps 31 and 1 of the ladder from 1.13 V to 1.53 V
Vtp vtp 0 1.5175
Vtn vtn 0 1.1425

* Input at the threshold of 375 mV, common mode 1.33 V, opposite AC halves
Vinp vinp 0 1.5175 ac 0.5
Vinn vinn 0 1.1425 ac -0.5

X1 vinp vinn vtp vtn vbn outp outn vdda 0 flash5_preamp

.control
op
let icoll_ua = -i(vdda) * 1e6 - 35
let offset_mv = (v(outp) - v(outn)) * 1e3
let vout_cm_v = (v(outp) + v(outn)) / 2
print icoll_ua offset_mv vout_cm_v
ac lin 1 1e3 1e3
* Keep the sign: a swapped output pair reads negative
let gain_vv = real(v(outp) - v(outn))
print gain_vv
.endc
.end
