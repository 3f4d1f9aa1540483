* coxtalk test  plain capacitor on a ramp, charge over swing
* ----------------------------------------------------------------------
* plain_cap.sp  2.5 fF driven through the ramp source, both edges
* ----------------------------------------------------------------------

.option reltol=1e-6 abstol=1e-18 vntol=1e-9 chgtol=1e-20

VRISE ar 0 PWL(0 0 20p 0 186.67p 1.8)
CRISE ar 0 2.5f

VFALL af 0 PWL(0 1.8 20p 1.8 186.67p 0)
CFALL af 0 2.5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 400p 0 1p
wrdata plain_cap.txt v(ar) i(vrise) v(af) i(vfall)
quit
.endc

.end
