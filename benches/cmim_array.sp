cmimarray half capacitances and their ratio

* Drive the joined bottom plates, hold both halves at AC ground
Vbot bot 0 dc {vdd} ac 1
Va a 0 0
Vb b 0 0

X1 a b bot cmimarray

.control
ac lin 1 1meg 1meg
* Take each half's capacitance from the current into its top plates
let c_a = mag(i(va)) / (2 * pi * frequency)
let c_b = mag(i(vb)) / (2 * pi * frequency)
let c_a_pf = real(c_a) * 1e12
let c_b_pf = real(c_b) * 1e12
let ratio_error_pct = (real(c_a) / real(c_b) - 1) * 100
print c_a_pf c_b_pf ratio_error_pct
.endc
.end
