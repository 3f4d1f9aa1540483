* Path from victim_in v to victim_out v
.include "/work/main/build/runs/reference/intermediate/design/models.sp"
.include "victim_1.subckt"
.tran 1e-13 1.52e-09

.print tran v(victim_in) v(victim_driver/A) v(victim_driver/Y) v(victim_receiver/A) v(victim_receiver/Y) v(victim_out)

**************
* Input source
**************

v1 victim_in 0 pwl(
+0.000e+00 1.800e+00
+8.850e-11 0.000e+00
+1.520e-09 0.000e+00
+)

*****************
* Stage instances
*****************

xstage1 victim_in victim_driver/A stage1
xstage2 victim_driver/A victim_driver/Y victim_receiver/A stage2
xstage3 victim_receiver/A victim_receiver/Y victim_out stage3

***************
* Stage subckts
***************

.subckt stage1 victim_in victim_driver/A
* Net victim_in
* Net has no parasitics.
R1 victim_in victim_driver/A 1.000e-04
.ends

.subckt stage2 victim_driver/A victim_driver/Y victim_receiver/A
* Gate victim_driver A -> Y
xvictim_driver victim_driver/A victim_driver/B victim_driver/C victim_driver/VGND victim_driver/VNB victim_driver/VPB victim_driver/VPWR victim_driver/Y sky130_fd_sc_hd__nand3_1
v1 victim_driver/B 0 1.800
v2 victim_driver/C 0 1.800
v3 victim_driver/VGND 0 0.000
v4 victim_driver/VNB 0 0.000
v5 victim_driver/VPB 0 1.800
v6 victim_driver/VPWR 0 1.800

* Load pins
* Net victim
R1 victim_driver/Y victim:1 1.680e+00
R2 victim:1 victim:2 1.680e+00
R3 victim:2 victim:3 1.680e+00
R4 victim:3 victim:4 1.680e+00
R5 victim:4 victim:5 1.680e+00
R6 victim:5 victim:6 1.680e+00
R7 victim:6 victim:7 1.680e+00
R8 victim:7 victim:8 1.680e+00
R9 victim:8 victim:9 1.680e+00
R10 victim:9 victim:10 1.680e+00
R11 victim:10 victim:11 1.680e+00
R12 victim:11 victim:12 1.680e+00
R13 victim:12 victim:13 1.680e+00
R14 victim:13 victim:14 1.680e+00
R15 victim:14 victim:15 1.680e+00
R16 victim:15 victim:16 1.680e+00
R17 victim:16 victim:17 1.680e+00
R18 victim:17 victim:18 1.680e+00
R19 victim:18 victim:19 1.680e+00
R20 victim:19 victim_receiver/A 1.680e+00
C1 victim:1 0 1.523e-15
C2 victim:10 0 1.523e-15
C3 victim:11 0 1.523e-15
C4 victim:12 0 1.523e-15
C5 victim:13 0 1.523e-15
C6 victim:14 0 1.523e-15
C7 victim:15 0 1.523e-15
C8 victim:16 0 1.523e-15
C9 victim:17 0 1.523e-15
C10 victim:18 0 1.523e-15
C11 victim:19 0 1.523e-15
C12 victim:2 0 1.523e-15
C13 victim:3 0 1.523e-15
C14 victim:4 0 1.523e-15
C15 victim:5 0 1.523e-15
C16 victim:6 0 1.523e-15
C17 victim:7 0 1.523e-15
C18 victim:8 0 1.523e-15
C19 victim:9 0 1.523e-15
C20 victim_driver/Y 0 7.617e-16
C21 victim_receiver/A 0 7.617e-16
.ends

.subckt stage3 victim_receiver/A victim_receiver/Y victim_out
* Gate victim_receiver A -> Y
xvictim_receiver victim_receiver/A victim_receiver/VGND victim_receiver/VNB victim_receiver/VPB victim_receiver/VPWR victim_receiver/Y sky130_fd_sc_hd__inv_1
v1 victim_receiver/VGND 0 0.000
v2 victim_receiver/VNB 0 0.000
v3 victim_receiver/VPB 0 1.800
v4 victim_receiver/VPWR 0 1.800

* Load pins
* Net victim_out
* Net has no parasitics.
R1 victim_receiver/Y victim_out 1.000e-04
.ends

.end
