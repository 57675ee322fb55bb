* typical FET parameters
.param
+ sw_vth0_sky130_fd_pr__nfet_01v8 = 0.0
+ sw_vth0_sky130_fd_pr__pfet_01v8_hvt = 0.0
