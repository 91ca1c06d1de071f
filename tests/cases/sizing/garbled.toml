[benches]
swing_v = 0.5
loads_pf = [1, 10, 100
square_khz = 10
