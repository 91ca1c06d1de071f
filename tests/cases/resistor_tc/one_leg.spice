* one_leg: one res_xhigh_po_0p35 leg of walp_reference's string
.subckt one_leg vdd b vss
XR1 vdd b vss sky130_fd_pr__res_xhigh_po_0p35 L=23.51
.ends one_leg
