* coxtalk timed path  $name  $cases cases
* ----------------------------------------------------------------------
* timed_path.sp  Whole timed path from an ideal input ramp
* ----------------------------------------------------------------------

.lib "$models" $process
$includes
.temp $temp

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

.param vdd=$vdd t0=$t0 start=0 end=0 full=1n

* supply
VPWR vpwr 0 {vdd}

* input, slew thresholds crossed the transition apart
VIN din 0 PWL(0 {start} {t0} {start} {t0+full} {end})

* cells
$instances

* wires
$wires

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$commands
quit
.endc

.end
