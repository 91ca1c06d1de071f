* dc: walp_follower |in - out| over slow ramps of in, 0.9 V down to 0.4 V, up to 1.4 V and back, 10 pF
* {{ generated }}
* {{ first_edge_note }}
* Ramps in both directions, because a sweep past the ends could latch the bias high.
* The ramps move 1 mV/us, which costs about 3 mV of tracking error at the minimum bias.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vin in 0 pwl(0 0.9 {{ first_edge_us }}u 0.9 {{ first_edge_us + 500 }}u 0.4 {{ first_edge_us + 1500 }}u 1.4 {{ first_edge_us + 2000 }}u 0.9)
Xdut in out out vdd 0 walp_follower
Cl out 0 10p

.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u {{ first_edge_us + 2000 }}u 0 50n
echo "first_edge_us = {{ first_edge_us }}"
wrdata dc.txt v(in) v(out)
.endc
.end
