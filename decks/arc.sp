* coxtalk arc  $cell  $related to $output  $edge  $state
* ----------------------------------------------------------------------
* arc.sp  Timing arc deck, one input edge over many points
* ----------------------------------------------------------------------

.lib "$models" $process
.include "$netlist"
.temp $temp

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

.param vdd=$vdd tin=$tin cl=$cl cpin=$cpin t0=$t0 lead=$lead te=$te

* supplies
$supplies

* side inputs
$sides

* input, slew thresholds of its measured edge crossed tin apart
$stimulus

* load, the index less the output's own capacitance, and pull
$load
$fixture

XDUT $ports $cell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$points
quit
.endc

.end
