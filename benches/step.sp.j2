* step: walp_follower settling of a 0.5 Vpp square about 0.9 V into {{ cload }}
* {{ generated }}
* The first edge waits until v_max, which a few tens of nanoamps charge, has settled.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vin in 0 pwl(0 0.65 {{ first_edge_us }}u 0.65 {{ first_edge_us + 0.01 }}u 1.15 {{ first_edge_us + 50 }}u 1.15 {{ first_edge_us + 50.01 }}u 0.65)
Xdut in out out vdd 0 walp_follower
Cl out 0 {{ cload }}

* the adaptive path's current, from a copy of M2 at M2's own gate and drain voltages
Bgate path_gate 0 V=v(xdut.v_max)
Bdrain path_drain 0 V=v(xdut.path)
Xpath path_drain path_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ unit_width }} L={{ unit_length }} mult={{ m2_fingers }} m={{ m2_fingers }}

.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u {{ first_edge_us + 100 }}u 0 50n
echo "first_edge_us = {{ first_edge_us }}"
let path = -i(Bdrain)
wrdata step.txt v(in) v(out) path v(xdut.sw) v(vdd)
.endc
.end
