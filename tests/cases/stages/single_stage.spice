* Two-input NAND written for the stage split tests
.subckt single_stage A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 s1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 s1 VGND 0.05f
C1 Y VGND 0.2f
.ends
