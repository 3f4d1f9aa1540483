* coxtalk test  measure that never triggers
* ----------------------------------------------------------------------
* failed_measure.sp  RC output asked for a crossing above the supply
* ----------------------------------------------------------------------

.option reltol=1e-4 abstol=1e-13 vntol=1e-7

V1 in 0 PWL(0 0 1n 0 1.1n 1.8)
R1 in out 1k
C1 out 0 100f

.control
set num_threads=1
tran 1p 3n 0 1p
meas tran tcross when v(out)=2 rise=1
quit
.endc

.end
