* nand2_1 stand-in holding a voltage source, written for test_drivers.py
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A a_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 a_1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65
+ l=0.15
C0 Y VGND 0.5f
V0 a_1 VGND 0
.ends
