* coxtalk three-state output capacitance  $cell
* ----------------------------------------------------------------------
* three_state_capacitance.sp  Small-signal capacitance of Z, driver off, at DC levels of Z
* ----------------------------------------------------------------------

$setup
.include "$netlist"

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

.param vdd=$vdd

* supply; TE_B is tied high on the instance, so the driver is off
VPWR vpwr 0 {vdd}

* data input, set by alter
VA a 0 dc 0

* Z at a DC level set by alter, with a 1 V small signal
VZ z 0 dc 0 ac 1

$instance

.control
set num_threads=1
$commands
quit
.endc

.end
