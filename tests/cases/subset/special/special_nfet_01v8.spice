* a device type that models_fet.spice does not define
.subckt sky130_fd_pr__special_nfet_01v8 d g s b
Msky130_fd_pr__special_nfet_01v8 d g s b sky130_fd_pr__special_nfet_01v8__model l = {l} w = {w}
.ends sky130_fd_pr__special_nfet_01v8
.model sky130_fd_pr__special_nfet_01v8__model.0 nmos level = 54
