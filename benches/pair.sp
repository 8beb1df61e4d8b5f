hbtpair systematic VBE difference at equal bias

* Equal base voltages, one tail current, collectors at a fixed level
Vcc vcc 0 {vdd}
Vc1 vcc c1 0
Vc2 vcc c2 0
Vb b 0 0.9
Itail e 0 200u

X1 c1 b c2 b e 0 hbtpair

* Thermal voltage at the simulation temperature
Bvt vt 0 V = 8.617333e-5 * (temper + 273.15)

.control
op
let ic1 = i(vc1)
let ic2 = i(vc2)
let vt = v(vt)
* The VBE difference that would balance the two collector currents
let vbe_delta_uv = vt * ln(ic1 / ic2) * 1e6
let vbe_offset_uv = abs(vbe_delta_uv)
let ic_ua = (ic1 + ic2) / 2 * 1e6
print vbe_offset_uv vbe_delta_uv ic_ua
.endc
.end
