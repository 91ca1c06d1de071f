* reference: walp_reference currents after power-up and over the supply range
Vdd vdd 0 pwl(0 0 10u 1.71 60u 1.71 100u 1.89 150u 1.89)
Vi0 i0 0 0.9
Vmin dmin 0 0.9
Vmax dmax 0 0.9
Xdut vdd 0 v_max v_min i0 walp_reference
XMmin dmin v_min 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=2
XMmax dmax v_max 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=2

.control
tran 20n 150u
let supply = -i(Vdd) + i(Vi0)
meas tran supply_low_na avg supply from=50u to=60u
meas tran supply_high_na avg supply from=140u to=150u
meas tran i0_na avg i(Vi0) from=50u to=60u
.endc
.end
