* coxtalk table entry  $cell  $related to $output  $edge
* ----------------------------------------------------------------------
* table_entry.sp  One table entry, output started at the far rail
* ----------------------------------------------------------------------

.lib "$models" $process
.include "$netlist"
.temp $temp

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

.param vdd=$vdd

* supply
VPWR vpwr 0 {vdd}

* input, slew thresholds crossed the transition apart
$ramp

* external load, the index less the output's own capacitance
$load
$initial

$instance

.control
set num_threads=1
tran $step $stop 0 $step
meas tran t_in when v($input)=$in_level $in_edge=1
meas tran t_out when v($out)=$out_level $out_edge=last
meas tran t_first when v($out)=$first_level $out_edge=last
meas tran t_second when v($out)=$second_level $out_edge=last
meas tran v_end find v($out) at=$end
quit
.endc

.end
