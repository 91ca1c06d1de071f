* a bin without its wmax, for the bin reader's tests
.subckt sky130_fd_pr__nfet_01v8 d g s b
.model nfet_model.0 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
.ends sky130_fd_pr__nfet_01v8
