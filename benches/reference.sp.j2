* reference: walp_reference currents at the corner's supply and over 1.71 V to 1.89 V
* {{ generated }}
Vdd vdd 0 pwl(0 0 10u {vdd} 40u {vdd} 50u 1.71 70u 1.71 80u 1.89 100u 1.89)
Vi0 i0 0 0.9
Vmax drain_max 0 {{ tail_v }}
Vmin drain_min 0 {{ tail_v }}
Xdut vdd 0 v_max v_min i0 walp_reference

* one unit finger of M2 and of M3 each at the tail's drain voltage, scaled below by their finger counts
XMmax drain_max v_max 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ unit_width }} L={{ unit_length }}
XMmin drain_min v_min 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ unit_width }} L={{ unit_length }}

* a copy of the resistor string at the same potential, which gives its resistance at this corner
Vcopy copy_top 0 {vdd}
Vcopy_end copy_end 0 {vdd - 0.1}
{% for leg in range(legs) -%}
XRcopy{{ leg }} {{ "copy_top" if leg == 0 else "copy%d" % leg }} {{ "copy_end" if leg == legs - 1 else "copy%d" % (leg + 1) }} 0 {{ resistor_model }} L={{ leg_length }}
{% endfor %}
.control
tran 20n 100u
let supply = -i(Vdd)
let unit_max = -i(Vmax)
let unit_min = -i(Vmin)
let copy = -i(Vcopy)
let drop = v(vdd) - v(xdut.vr)
meas tran supply_a avg supply from=30u to=40u
meas tran i0_a avg i(Vi0) from=30u to=40u
meas tran unit_max_a avg unit_max from=30u to=40u
meas tran unit_min_a avg unit_min from=30u to=40u
meas tran copy_a avg copy from=30u to=40u
meas tran drop_v avg drop from=30u to=40u
meas tran supply_low_a avg supply from=60u to=70u
meas tran supply_high_a avg supply from=90u to=100u
meas tran i0_low_a avg i(Vi0) from=60u to=70u
meas tran i0_high_a avg i(Vi0) from=90u to=100u
meas tran v_max_v avg v(v_max) from=30u to=40u
meas tran v_min_v avg v(v_min) from=30u to=40u
meas tran startup_gate_v avg v(xdut.st) from=30u to=40u

* I_ref is the core string's current; the outputs copy the master, which carries a share of the sum
let supply_na = supply_a * 1e9
let i0_na = i0_a * 1e9
let i_ref_na = drop_v / (0.1 / copy_a) * 1e9
let i_max_ua = unit_max_a * {{ m2_fingers }} * 1e6
let i_min_na = unit_min_a * {{ m3_fingers }} * 1e9
let v_max_mv = v_max_v * 1e3
let v_min_mv = v_min_v * 1e3
let supply_change_pct = (supply_high_a - supply_low_a) / supply_a * 100
let i0_change_pct = (i0_high_a - i0_low_a) / i0_a * 100
let startup_gate_mv = startup_gate_v * 1e3
print supply_na i0_na i_ref_na i_max_ua i_min_na v_max_mv v_min_mv supply_change_pct i0_change_pct startup_gate_mv
.endc
.end
