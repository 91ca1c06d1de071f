* idle: walp_follower supply current at rest, from power-up with in at 0.9 V into 10 pF
* A transient, never an operating point: the bias loop has two stable states.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vin in 0 0.9
Xdut in out out vdd 0 walp_follower
Cl out 0 10p

.options method=gear
.control
set wr_singlescale
set wr_vecnames
* max step 50 ns: at 100 ns ngspice jumped the reference into a state that breaks KCL
tran 0.1u 300u 0 50n
let supply = -i(Vdd)
wrdata idle.txt supply
.endc
.end
