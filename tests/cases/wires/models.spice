* Case: a wire corner file in the kit's form, with the model in an included file
.param
+ tol_m1 = -0.01u
+ rm1=0.2   ; ohm per square
.include "models_inner.spice"
