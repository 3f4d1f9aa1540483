* coxtalk arc  $cell  $related to $output  $edge  $state
* ----------------------------------------------------------------------
* arc.sp  Timing arc deck, one input edge over many points
* ----------------------------------------------------------------------

.lib "$models" $process
.include "$netlist"
.temp $temp

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

.param vdd=$vdd tin=$tin cl=$cl t0=$t0

* supplies
$supplies

* side inputs
$sides

* input ramp, slew thresholds crossed tin apart
VIN $related_node 0 PWL(0 $v_start {t0} $v_start {t0+tin/$slew_span} $v_end)

CLOAD $output_node 0 {cl}

XDUT $ports $cell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$points
quit
.endc

.end
