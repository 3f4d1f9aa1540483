* ----------------------------------------------------------------------
* plain_cap.spice  Stand-in ebufn_2, one 2.5 fF capacitor on Z
* ----------------------------------------------------------------------

.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
CZ Z VGND 2.5f
.ends
