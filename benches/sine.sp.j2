* sine: walp_follower peak |in - out| for a 0.5 Vpp 10 kHz sine about 0.9 V into {{ cload }}
* {{ generated }}
* {{ first_edge_note }}
Vdd vdd 0 pwl(0 0 10u {vdd})
Vin in 0 sin(0.9 0.25 10k {{ first_edge_us }}u)
Xdut in out out vdd 0 walp_follower
Cl out 0 {{ cload }}

.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u {{ first_edge_us + 310 }}u 0 50n
echo "first_edge_us = {{ first_edge_us }}"
wrdata sine.txt v(in) v(out)
.endc
.end
