name = "toy"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "alpha"
deck = "alpha.sp"
cell = "toy_cell"

[[bench]]
name = "beta"
deck = "beta.sp"
cell = "toy_cell"

[[spec]]
name = "alpha_row"
figure = "alpha.gain_db"
min = 1

[[spec]]
name = "beta_row"
figure = "beta.error_mv"
max = 1
samples = 3
