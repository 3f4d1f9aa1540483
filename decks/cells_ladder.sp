* coxtalk cells on the coupled ladder  $title
* ----------------------------------------------------------------------
* cells_ladder.sp  Victim and aggressor cells on the converged ladder
* ----------------------------------------------------------------------

.lib "$models" $process
$includes
.temp $temp

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

* supplies
$supplies

* victim cell and its inputs
$victim

* aggressor cell and its inputs
$aggressor

* coupled line
$line
xline victim_near aggressor_near victim_far aggressor_far coupled_line

* starting levels
$nodesets

* receivers
cvictim    victim_far    0 $victim_load
caggressor aggressor_far 0 $aggressor_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $max_step $stop 0 $max_step
wrdata wave.txt v(victim_far) v(aggressor_far) v(victim_near) v(aggressor_near)
quit
.endc

.end
