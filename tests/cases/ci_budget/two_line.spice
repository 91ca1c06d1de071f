.subckt pair a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=1.5 mult=3 m=3
XM2 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1.5
.ends pair
