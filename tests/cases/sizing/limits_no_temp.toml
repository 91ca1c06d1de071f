[[corner]]
name = "tt"
process = "tt"
vdd = 1.8

[[spec]]
name = "idle_current"
max = 1.5

[[spec]]
name = "settling"
max = 10

[[spec]]
name = "sine_error"
max = 40
