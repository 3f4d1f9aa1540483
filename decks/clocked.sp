* coxtalk constraint  $cell  $pin to $clock  $timing_type  $edge  $state
* ----------------------------------------------------------------------
* clocked.sp  Setup, hold and pulse width probes, sources set per probe
* ----------------------------------------------------------------------

.lib "$models" $process
.include "$netlist"
.temp $temp

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

* supplies
$supplies

* inputs, each rewritten before a probe
$inputs

CLOAD $output_node 0 $cl

XDUT $ports $cell

.end
