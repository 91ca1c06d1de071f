* trip: walp_follower switching ratio t = |i_out| / I_tail at 0.9 V, 10 pF, ratio_min as sw leaves vss at its first turn-on (tail at I_min) and ratio_max as sw leaves vdd at its first turn-off after the load starts to fall (tail at I_min plus the path)
* {{ generated }}
* {{ first_edge_note }}
Vdd vdd 0 pwl(0 0 10u {vdd})
Vin in 0 0.9
Xdut in out out vdd 0 walp_follower
Cl out 0 10p

* The load is a fraction of the tail current, so that the bias holds at its maximum at every corner
* and the load never exceeds what the OTA can carry. load_sign comes from the row: 1 draws the load
* from out, -1 pushes it into out.
Vfraction fraction 0 pwl(0 0 {{ trip_fraction }})
Vload out load 0
Bload load 0 I={load_sign}*v(fraction)*({{ m3_fingers }}*i(Vmin_sense)+{{ m2_fingers }}*i(Vpath_sense))

* The copies below carry their own mismatch, not that of the devices they copy, so the bench runs at corners only.

* tail current: one finger each of M3 and M2 at their own gate and drain voltages
Bmin_gate min_gate 0 V=v(xdut.v_min)
Bmin_drain min_drain 0 V=v(xdut.tail)
Vmin_sense min_drain min_sense 0
Xmin min_sense min_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ unit_width }} L={{ unit_length }}
Bpath_gate path_gate 0 V=v(xdut.v_max)
Bpath_drain path_drain 0 V=v(xdut.path)
Vpath_sense path_drain path_sense 0
Xpath path_sense path_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ unit_width }} L={{ unit_length }}

* output current: one finger each of the output devices MPO and MNO, which the replica copies
Bsource_gate source_gate 0 V=v(xdut.da)
Bsource_drain source_drain 0 V=v(xdut.po)
Vsource_sense source_sense source_drain 0
Xsource source_sense source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W={{ p_unit_width }} L={{ p_unit_length }}
Bsink_gate sink_gate 0 V=v(xdut.nd)
Bsink_drain sink_drain 0 V=v(xdut.nos)
Vsink_sense sink_drain sink_sense 0
Xsink sink_sense sink_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ unit_width }} L={{ unit_length }}

.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u {{ trip_stop_us }}u 0 50n
echo "first_edge_us = {{ first_edge_us }}"
let i_min = i(Vmin_sense) * {{ m3_fingers }}
let path = i(Vpath_sense) * {{ m2_fingers }}
let source = i(Vsource_sense) * {{ out_p_fingers }}
let sink = i(Vsink_sense) * {{ out_n_fingers }}
wrdata trip.txt v(fraction) source sink i_min path v(xdut.sw) v(vdd) v(in) v(out)
.endc
.end
