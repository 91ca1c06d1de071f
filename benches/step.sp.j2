* step: walp_follower settling of a 0.5 Vpp square about 0.9 V into {{ cload }}
* {{ generated }}
* {{ first_edge_note }}
Vdd vdd 0 pwl(0 0 10u {vdd})
Vin in 0 pwl(0 0.65 {{ first_edge_us }}u 0.65 {{ first_edge_us + 0.01 }}u 1.15 {{ first_edge_us + 50 }}u 1.15 {{ first_edge_us + 50.01 }}u 0.65)
Xdut in out out vdd 0 walp_follower
Cl out 0 {{ cload }}

* the adaptive path's current, from one finger of M2 at M2's own gate and drain voltages
Bgate path_gate 0 V=v(xdut.v_max)
Bdrain path_drain 0 V=v(xdut.path)
Xpath path_drain path_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ unit_width }} L={{ unit_length }}

* static I_max: a second follower at 0.9 V with its switch held on by a bench source, and the same finger
Vstatic static_in 0 0.9
Xstatic static_in static_out static_out vdd 0 walp_follower
Cstatic static_out 0 {{ cload }}
Vforce xstatic.sw vdd 0
Bstatic_gate static_gate 0 V=v(xstatic.v_max)
Bstatic_drain static_drain 0 V=v(xstatic.path)
Xstatic_path static_drain static_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ unit_width }} L={{ unit_length }}

.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u {{ first_edge_us + 100 }}u 0 50n
echo "first_edge_us = {{ first_edge_us }}"
let path = -i(Bdrain) * {{ m2_fingers }}
let static = -i(Bstatic_drain) * {{ m2_fingers }}
wrdata step.txt v(in) v(out) path static v(xdut.sw) v(vdd) v(xstatic.sw)
.endc
.end
