* Mismatch coefficients with a garbled value
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.o89e-02 ;  Pmos LowVt VT
