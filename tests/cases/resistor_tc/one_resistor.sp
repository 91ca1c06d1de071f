* one_resistor: one res_xhigh_po_0p35 leg at 1 uA, read as a resistance
I1 0 a 1u
Xleg a 0 0 one_leg
.control
op
let kohm = v(a) / 1e-6 / 1e3
echo "resistance_kohm = $&kohm"
.endc
.end
