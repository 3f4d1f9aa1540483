* coxtalk holder ladder  $title
* ----------------------------------------------------------------------
* holder_ladder.sp  Coupled RLC ladder with a table-driven victim holder
* ----------------------------------------------------------------------

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

* aggressor driver
vaggressor aggressor_source 0 $aggressor_source
raggressor aggressor_source aggressor_near $aggressor_ohm

* victim holder, current into victim_near from its table
bholder 0 victim_near i = pwl(v(victim_near),
$holder_table)
cholder victim_near 0 $holder_capacitance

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
