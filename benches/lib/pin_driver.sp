* Digital pin drive: a source through 1 kOhm into two kit inverters, so the pin follows the source
.subckt pin_driver source pin vdd vss
rsource source a 1k
xfirst b a vdd vss sg13g2_inv_1
xsecond pin b vdd vss sg13g2_inv_1
.ends pin_driver
