* Case: a .param value written as a spaced sum
.param tol_m1 = 0
.param rm1 = 0.1 + 0.025
.param m1_dw = -0.039u
.param tc1rm1=1e-3 tc2rm1=0
.model sky130_fd_pr__res_generic_m1 r tc1r = {tc1rm1} tc2r = {tc2rm1} rsh = {rm1} dw = {"-tol_m1/2-m1_dw/2"} tnom = 30.0
