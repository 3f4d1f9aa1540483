* coxtalk table entry  $cell  $related to $output  $edge
* ----------------------------------------------------------------------
* table_entry.sp  Table entries, output started at the far rail
* ----------------------------------------------------------------------

$setup
.include "$netlist"

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

.param vdd=$vdd t0=$t0 full=1n cl=1f

* supply
VPWR vpwr 0 {vdd}

* input, slew thresholds crossed the transition apart
$ramp

* external load, the index less the output's own capacitance
CLOAD $out 0 {cl}
$initial

$instance

.control
set num_threads=1
$commands
quit
.endc

.end
