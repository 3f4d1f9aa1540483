* coxtalk timed path  $name  input $edge  $transition ns
* ----------------------------------------------------------------------
* timed_path.sp  Whole timed path from an ideal input ramp
* ----------------------------------------------------------------------

.lib "$models" $process
$includes
.temp $temp

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

.param vdd=$vdd

* supply
VPWR vpwr 0 {vdd}

* input, slew thresholds crossed the transition apart
$ramp

* cells
$instances

* wires
$wires

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $step
wrdata wave.txt $nodes
quit
.endc

.end
