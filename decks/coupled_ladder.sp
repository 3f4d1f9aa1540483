* coxtalk coupled ladder  $title
* ----------------------------------------------------------------------
* coupled_ladder.sp  Coupled RLC ladder with linear drivers
* ----------------------------------------------------------------------

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

* drivers
vvictim    victim_source    0 $victim_source
vaggressor aggressor_source 0 $aggressor_source
rvictim    victim_source    victim_near    $victim_ohm
raggressor aggressor_source aggressor_near $aggressor_ohm

* coupled line
$line
xline victim_near aggressor_near victim_far aggressor_far coupled_line

* receivers
cvictim    victim_far    0 $victim_load
caggressor aggressor_far 0 $aggressor_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$analysis
quit
.endc

.end
