* FET models, every statement inside a .subckt block

.subckt  sky130_fd_pr__nfet_g5v0d16v0 d g s b mult=1
Xsky130_fd_pr__nfet_g5v0d16v0 d g s b sky130_fd_pr__nfet_g5v0d16v0_base l = {l} w = {w}
.ends sky130_fd_pr__nfet_g5v0d16v0

* the base device of the block above
.subckt  sky130_fd_pr__nfet_g5v0d16v0_base  d g s b  mult=1
.param l = 1 w = 1
Msky130_fd_pr__nfet_g5v0d16v0_base d g s b nvhv_model l = {l} w = {w}
.model nvhv_model.1 nmos level = 54
.ends sky130_fd_pr__nfet_g5v0d16v0_base

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8*MC_MM_SWITCH*AGAUSS(0,1.0,1)}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} delvto = {swx_vth}
.model nshort_model.1 nmos level = 54
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__pfet_01v8_hvt  d g s b phighvt_model l = {l} w = {w}
.model phighvt_model.1 pmos level = 54
.ends sky130_fd_pr__pfet_01v8_hvt

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
.model pshort_model.1 pmos level = 54
.ends sky130_fd_pr__pfet_01v8
