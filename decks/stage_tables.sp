* coxtalk stage tables  $cell  $task
* ----------------------------------------------------------------------
* stage_tables.sp  DC currents and small signal of one cell stage
* ----------------------------------------------------------------------

.lib "$models" $process
.include "$netlist"
.temp $temp

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

* rails of each stage, held inputs, terminal sources and one instance per placement
$placements

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
$analyses
quit
.endc

.end
