case deck for tests/test_lv_voltage.py
Vdd vdd 0 1.2
X1 in out vdd 0 outer
.end
