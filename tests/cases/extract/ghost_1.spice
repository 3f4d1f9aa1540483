* cell that the kit GDS does not hold
.subckt sky130_fd_sc_hd__ghost_1 A VGND VNB VPB VPWR Y
.ends
