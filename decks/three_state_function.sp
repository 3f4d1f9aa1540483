* coxtalk three-state function  $cell
* ----------------------------------------------------------------------
* three_state_function.sp  Settled Z of each vector of A, TE_B and a pull on Z
* ----------------------------------------------------------------------

$setup
.include "$netlist"

* accuracy
.option reltol=$reltol abstol=$abstol vntol=$vntol chgtol=$chgtol

.param vdd=$vdd

* supply
VPWR vpwr 0 {vdd}

* inputs, set by alter for each vector
VA a 0 dc 0
VTE te_b 0 dc 0

* pull on Z, which a floating Z follows and a driven Z holds against
VPULL pull 0 dc 0
RPULL z pull $pull

$instance

.control
set num_threads=1
$commands
quit
.endc

.end
