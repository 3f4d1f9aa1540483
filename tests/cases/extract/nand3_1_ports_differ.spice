* nand3_1 with port C renamed to Z
.subckt sky130_fd_sc_hd__nand3_1 A B Z VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 n2 Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 Y VGND 0.18f
.ends
