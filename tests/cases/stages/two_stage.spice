* Two-stage buffer written for the stage split tests
.subckt two_stage A VGND VNB VPB VPWR X
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 n1 VGND 0.3f
C1 X VPWR 0.5f
C2 A n1 0.1f
C3 VPWR VGND 0.2f
.ends
