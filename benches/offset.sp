* offset: walp_follower out - in at 0.9 V DC into 10 pF, from power-up
Vdd vdd 0 pwl(0 0 10u {vdd})
Vin in 0 0.9
Xdut in out out vdd 0 walp_follower
Cl out 0 10p

.options method=gear
.control
set wr_singlescale
set wr_vecnames
* 120 us: the mean over the last 20 us is within 1 uV of a 300 us run's (30 samples at tt, 3 at each other corner)
tran 0.1u 120u 0 50n
wrdata offset.txt v(in) v(out)
.endc
.end
