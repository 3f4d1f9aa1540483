* Case: resistor models included by models.spice
.param   tc1rm1= 2.0e-3
.param   tc2rm1= 1.0e-6
.param
+ m1_dw = -0.03u
.model sky130_fd_pr__res_generic_m1 r tc1r = {tc1rm1} tc2r = {tc2rm1} rsh = {rm1} dw = {"-tol_m1/2-m1_dw/2"} tnom = 30.0
.model sky130_fd_pr__res_generic_m3 r rsh = {rm1} dw = {"-tol_m1/2"} tnom = 30.0
.model sky130_fd_pr__res_generic_m5 r tc1r = {tc1rm1} tc2r = {tc2rm1} rsh = {rm5} dw = {"-tol_m1/2"} tnom = 30.0
.model sky130_fd_pr__res_generic_m2 c cox = 1
