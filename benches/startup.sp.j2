* startup: walp_follower from a 10 us supply ramp, in at 0.9 V into 10 pF
* {{ generated }}
Vdd vdd 0 pwl(0 0 10u {vdd})
Vin in 0 0.9
Xdut in out out vdd 0 walp_follower
Cl out 0 10p

* the reference's current, from a copy of its nfet diode
Bdiode diode 0 V=v(xdut.xreference.vn)
Xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ unit_width }} L={{ unit_length }}

* I_max and I_min, from one finger each of M2 and M3 at their gate voltages and a fixed drain
Bmax max_gate 0 V=v(xdut.v_max)
Bmin min_gate 0 V=v(xdut.v_min)
Vmax max_drain 0 {{ tail_v }}
Vmin min_drain 0 {{ tail_v }}
Xmax max_drain max_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ unit_width }} L={{ unit_length }}
Xmin min_drain min_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ unit_width }} L={{ unit_length }}

.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u {{ startup_stop_us }}u 0 50n
let reference = -i(Bdiode)
let i_max = -i(Vmax) * {{ m2_fingers }}
let i_min = -i(Vmin) * {{ m3_fingers }}
wrdata startup.txt v(vdd) v(in) v(out) reference i_max i_min v(xdut.v_max) v(xdut.v_min)
.endc
.end
