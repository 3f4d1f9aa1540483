* coxtalk test  RC step, delay ln2 RC and 20-80 transition ln4 RC
* ----------------------------------------------------------------------
* rc_step.sp  Near-step into 1 kohm and 100 fF, both edges
* ----------------------------------------------------------------------

.option reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18

VRISE ar 0 PWL(0 0 100p 0 100.1p 1.8)
RRISE ar yr 1k
CRISE yr 0 100f

VFALL af 0 PWL(0 1.8 100p 1.8 100.1p 0)
RFALL af yf 1k
CFALL yf 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1p 1.5n 0 0.1p
wrdata rc_step.txt v(ar) v(yr) i(vrise) v(af) v(yf) i(vfall)
quit
.endc

.end
