# The follower's loop gain with the loop broken by an inductor, for tests/test_loop.py.
kind = "analog"
kit = "sky130"
name = "loop_second_method"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

# not run; signoff needs two extremes in a configuration
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[cell]]
name = "walp_reference"
layout = ""
schematic = "build/netlist/walp_reference.spice"

[[cell]]
name = "walp_follower"
layout = ""
schematic = "build/netlist/walp_follower.spice"

[[bench]]
name = "open_loop"
deck = "tests/cases/loop/open_loop.sp"
post = "python3 tests/cases/loop/open_loop_margin.py"
cell = "walp_follower"
