* loop: walp_follower loop gain at the minimum and the maximum bias into {cload}, by double injection between out and fb
* {{ generated }}
* Two followers, one with the tail switch held off and one with it held on by a bench source on sw.
* Each probe is a zero-volt source from out to fb, which carries the AC voltage in the first analysis,
* and a current source into out, which carries the AC current in the second.
* The supply has a DC value for the operating point and its ramp for the transient.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vin in 0 0.9
{% for state, level in (("min", "0"), ("max", "vdd")) %}
* {{ state }}imum bias
X{{ state }} in {{ state }}_fb {{ state }}_out vdd 0 walp_follower
Cl_{{ state }} {{ state }}_out 0 {cload}
Vforce_{{ state }} x{{ state }}.sw {{ level }} 0
Vprobe_{{ state }} {{ state }}_out {{ state }}_fb dc 0 ac 1
Iprobe_{{ state }} 0 {{ state }}_out dc 0 ac 0

* reference and tail currents, from one finger each of the reference's nfet diode, M3 and M2
Bdiode_{{ state }} {{ state }}_diode 0 V=v(x{{ state }}.xreference.vn)
Xdiode_{{ state }} {{ state }}_diode {{ state }}_diode 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ unit_width }} L={{ unit_length }}
Bm3_gate_{{ state }} {{ state }}_m3_gate 0 V=v(x{{ state }}.v_min)
Bm3_drain_{{ state }} {{ state }}_m3_drain 0 V=v(x{{ state }}.tail)
Xm3_{{ state }} {{ state }}_m3_drain {{ state }}_m3_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ unit_width }} L={{ unit_length }}
Bm2_gate_{{ state }} {{ state }}_m2_gate 0 V=v(x{{ state }}.v_max)
Bm2_drain_{{ state }} {{ state }}_m2_drain 0 V=v(x{{ state }}.path)
Xm2_{{ state }} {{ state }}_m2_drain {{ state }}_m2_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W={{ unit_width }} L={{ unit_length }}
{% endfor %}
.options method=gear
.control
set wr_singlescale
set wr_vecnames

* ngspice finds the operating point of op and ac afresh, and the reference has a zero-current state, so
* the state at the end of the supply ramp is written beside it and the post script holds one to the other.
tran 0.1u {{ first_edge_us }}u 0 50n
let last = length(time) - 1
echo "* state at the end of the ramp, {{ first_edge_us }} us" > loop_state.txt
{% for state in ("min", "max") %}
let reference = -i(Bdiode_{{ state }})[last] * {{ diode_fingers }}
let path = -i(Bm2_drain_{{ state }})[last] * {{ m2_fingers }}
let tail = -i(Bm3_drain_{{ state }})[last] * {{ m3_fingers }} + path
echo "ramp_{{ state }}_reference_a = $&reference" >> loop_state.txt
echo "ramp_{{ state }}_tail_a = $&tail" >> loop_state.txt
echo "ramp_{{ state }}_path_a = $&path" >> loop_state.txt
{% endfor %}
op
echo "* operating point, found as for the AC analyses" >> loop_state.txt
{% for state in ("min", "max") %}
let reference = -i(Bdiode_{{ state }}) * {{ diode_fingers }}
let path = -i(Bm2_drain_{{ state }}) * {{ m2_fingers }}
let tail = -i(Bm3_drain_{{ state }}) * {{ m3_fingers }} + path
echo "op_{{ state }}_reference_a = $&reference" >> loop_state.txt
echo "op_{{ state }}_tail_a = $&tail" >> loop_state.txt
echo "op_{{ state }}_path_a = $&path" >> loop_state.txt
{% endfor %}
* voltage injection
ac dec {{ loop_points }} {{ loop_start_hz }} {{ loop_stop_hz }}

* current injection, 1 A into out; the voltage injection's results stay in plot ac1
alter @vprobe_min[acmag] = 0
alter @vprobe_max[acmag] = 0
alter @iprobe_min[acmag] = 1
alter @iprobe_max[acmag] = 1
ac dec {{ loop_points }} {{ loop_start_hz }} {{ loop_stop_hz }}
{% for state in ("min", "max") %}
let {{ state }}_out_re = real(ac1.v({{ state }}_out))
let {{ state }}_out_im = imag(ac1.v({{ state }}_out))
let {{ state }}_fb_re = real(ac1.v({{ state }}_fb))
let {{ state }}_fb_im = imag(ac1.v({{ state }}_fb))
let {{ state }}_into_fb_re = real(i(vprobe_{{ state }}))
let {{ state }}_into_fb_im = imag(i(vprobe_{{ state }}))
let {{ state }}_into_out_re = 1 - {{ state }}_into_fb_re
let {{ state }}_into_out_im = -{{ state }}_into_fb_im
{% endfor %}
wrdata loop.txt min_out_re min_out_im min_fb_re min_fb_im min_into_out_re min_into_out_im min_into_fb_re min_into_fb_im max_out_re max_out_im max_fb_re max_fb_im max_into_out_re max_into_out_im max_into_fb_re max_into_fb_im
.endc
.end
