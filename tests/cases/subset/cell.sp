* a cell for tests/test_subset.py, read as text and never simulated

.subckt sky130_fd_sc_hd__cell A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d16v0 w=0.42 l=0.5
X1 Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w = 0.64 l = 0.15
X2 Y A n1 VNB sky130_fd_pr__special_nfet_01v8 ad=0.0684 pd=0.74 w=0.36 l=0.15 $ pass gate
X3 n1 Y inner params: scale=2
C0 A VGND 0.01946f
.ends

.subckt inner a b
R0 a b 1k
.ends
