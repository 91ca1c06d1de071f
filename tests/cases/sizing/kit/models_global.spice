.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.0e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.0e-02x ;  Pmos LowVt VT, garbled
