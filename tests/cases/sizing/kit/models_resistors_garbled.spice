* a resistor body in the kit's form, with round numbers
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.05}
+ weff = {w-0.05+2*sw_polycd}
+ rhead0 = {100/(weff+1)}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/weff.real}
rbody t1 t2 resbody r = {rbody0}
.ends sky130_fd_pr__res_xhigh_po
