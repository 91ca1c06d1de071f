* res_xhigh_po body model with its temperature coefficients cut off, for the crossing study's test
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.0592}
rbody t1 t2 resbody r = 1
.model resbody r tnom = 25
.ends sky130_fd_pr__res_xhigh_po
