* the bins of models_fet.spice in the other order, for the bin reader's tests
.subckt sky130_fd_pr__nfet_01v8 d g s b
.model nfet_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6 wmax = 7E-6
.model nfet_model.0 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-6
.ends sky130_fd_pr__nfet_01v8
