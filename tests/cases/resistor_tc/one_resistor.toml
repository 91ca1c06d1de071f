# One res_xhigh_po leg at three corners, plain and with the stand-in's scaling, for tests/test_resistor_tc.py.
kind = "analog"
kit = "sky130"
name = "one_resistor"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 85
res = "low"
cap = "low"

[[cell]]
name = "one_leg"
layout = ""
schematic = "tests/cases/resistor_tc/one_leg.spice"

[[bench]]
name = "one_resistor"
deck = "tests/cases/resistor_tc/one_resistor.sp"
cell = "one_leg"

[[bench]]
name = "one_resistor_scaled"
command = "python3 tests/cases/resistor_tc/scaled_leg.py"
cell = "one_leg"
