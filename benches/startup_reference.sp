* startup_reference: walp_reference from a 10 us supply ramp
Vdd vdd 0 pwl(0 0 10u {vdd})
Vi0 i0 0 {vdd / 2}
Xdut vdd 0 v_max v_min i0 walp_reference

.control
set wr_singlescale
set wr_vecnames
tran 10n 40u
let supply = -i(Vdd)
wrdata startup.txt v(vdd) supply
.endc
.end
