* a short resistor wrapper for the tests, in the kit's form
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.35 mult=mult
.ends sky130_fd_pr__res_xhigh_po_0p35
