* open_loop: walp_follower loop gain at the maximum bias into 1 pF, with the loop broken by an inductor
* The inductor closes the loop for the operating point and opens it above a few mHz; the capacitor
* feeds the test source into fb. out then drives no fb, so a capacitor of fb's own input capacitance,
* read from the first analysis, loads out in the second.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vin in 0 0.9
Xdut in fb out vdd 0 walp_follower
Cl out 0 1p
Vforce xdut.sw vdd 0
Lbreak out fb 1G
Cinject drive fb 1
Vdrive drive 0 dc 0 ac 1
Cgate out 0 1e-18

* tail current, from one finger each of M3 and M2
Bm3_gate m3_gate 0 V=v(xdut.v_min)
Bm3_drain m3_drain 0 V=v(xdut.tail)
Xm3 m3_drain m3_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=3 L=1.5
Bm2_gate m2_gate 0 V=v(xdut.v_max)
Bm2_drain m2_drain 0 V=v(xdut.path)
Xm2 m2_drain m2_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=3 L=1.5

.options method=gear
.control
set wr_singlescale
set wr_vecnames
op
let tail = (-i(Bm3_drain) * 75 - i(Bm2_drain) * 360) * 1e6
echo "tail_ua = $&tail"

ac dec 50 10 1g
* the AC scale is complex, and alter takes no complex value
let gate_capacitance = real(mean(imag((i(lbreak) - i(vdrive)) / v(fb)) / (2 * pi * real(frequency))))
let input_pf = gate_capacitance * 1e12
echo "input_pf = $&input_pf"
alter cgate = gate_capacitance
ac dec 50 10 1g

let plain_re = real(-ac1.v(out) / ac1.v(fb))
let plain_im = imag(-ac1.v(out) / ac1.v(fb))
let loaded_re = real(-v(out) / v(fb))
let loaded_im = imag(-v(out) / v(fb))
wrdata open_loop.txt plain_re plain_im loaded_re loaded_im
.endc
.end
