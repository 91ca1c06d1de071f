* rest: walp_follower supply current well after steps up to 0.9 V, up to 1.15 V, down to 0.9 V, up to 1.4 V and down to 0.4 V
* {{ generated }}
* {{ first_edge_note }}
Vdd vdd 0 pwl(0 0 10u {vdd})
Vin in 0 pwl(0 0.65 {{ first_edge_us }}u 0.65 {{ first_edge_us + 0.01 }}u 0.9 {{ first_edge_us + 100 }}u 0.9 {{ first_edge_us + 100.01 }}u 1.15 {{ first_edge_us + 200 }}u 1.15 {{ first_edge_us + 200.01 }}u 0.9 {{ first_edge_us + 300 }}u 0.9 {{ first_edge_us + 300.01 }}u 1.4 {{ first_edge_us + 400 }}u 1.4 {{ first_edge_us + 400.01 }}u 0.4)
Xdut in out out vdd 0 walp_follower
Cl out 0 {cload}

.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u {{ first_edge_us + 500 }}u 0 50n
echo "first_edge_us = {{ first_edge_us }}"
let supply = -i(Vdd)
wrdata rest.txt v(in) v(out) supply v(xdut.sw) v(vdd)
.endc
.end
