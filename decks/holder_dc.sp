* coxtalk holder  $cell  $task
* ----------------------------------------------------------------------
* holder_dc.sp  Held-input operating points, sweeps and small signal
* ----------------------------------------------------------------------

.lib "$models" $process
.include "$netlist"
.temp $temp

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

* supplies
$supplies

* held inputs, output sources and one instance per placement
$placements

* stored state of each instance
$nodesets

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
$analyses
quit
.endc

.end
