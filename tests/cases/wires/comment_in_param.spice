* Case: a comment inside a continued .param, then a later value
.param rm1=0.3
.param
+ x=1   ; comment
+ rm1=0.125
.param tol_m1=0 m1_dw=-0.039u tc1rm1=0 tc2rm1=0
.model sky130_fd_pr__res_generic_m1 r tc1r = {tc1rm1} tc2r = {tc2rm1} rsh = {rm1} dw = {"-tol_m1/2-m1_dw/2"} tnom = 30.0
