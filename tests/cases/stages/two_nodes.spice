* Output stage gated by two internal nodes, written for the stage split tests
.subckt two_nodes A B VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Y n1 s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 s1 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 VPWR n2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
