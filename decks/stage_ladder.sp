* coxtalk stage playback  $title
* ----------------------------------------------------------------------
* stage_ladder.sp  Cells or stage models on the converged ladder
* ----------------------------------------------------------------------

$models
$includes
.temp $temp

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

* supplies
$supplies

* victim driver and its inputs
$victim

* aggressor driver and its inputs
$aggressor

* coupled line
$line
xline victim_near aggressor_near victim_far aggressor_far coupled_line

* receivers, each output loaded by the receiver's own input pin capacitance
$receivers

* starting levels
$nodesets

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$operating_point
tran $max_step $stop 0 $max_step
wrdata wave.txt v(victim_far) v(aggressor_far) v(victim_near) v(aggressor_near)
quit
.endc

.end
