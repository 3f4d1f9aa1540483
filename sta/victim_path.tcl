# ----------------------------------------------------------------------
# victim_path.tcl  Victim path timing and SPICE deck from OpenSTA
# ----------------------------------------------------------------------
# Sourced by a wrapper that sets the variables below, run as
# sta -no_init -no_splash -exit wrapper.tcl

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

set settings {
    liberty verilog spef top
    input_port output_port
    driver driver_input driver_output receiver receiver_input
    edge transition load
    stub_file model_file spice_file power ground
}

foreach name $settings {
    if {![info exists $name]} {
        puts "Error: victim_path.tcl: variable $name is not set"
        exit 1
    }
}

switch -- $edge {
    rise    { set from_edge -rise_from }
    fall    { set from_edge -fall_from }
    default {
        puts "Error: victim_path.tcl: edge $edge is neither rise nor fall"
        exit 1
    }
}

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

read_liberty $liberty
read_verilog $verilog
link_design  $top
read_spef    $spef

set_input_transition $transition [all_inputs]
set_load             $load       [all_outputs]

# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

puts "coxtalk section report_checks"
report_checks -unconstrained -path_delay max $from_edge $input_port -to $output_port \
    -fields {input_pins slew capacitance} -format full -digits 5

puts "coxtalk section report_dcalc"
report_dcalc -from $driver/$driver_input -to $driver/$driver_output -digits 5

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

puts "coxtalk section write_path_spice"
write_path_spice \
    -path_args       [list -unconstrained $from_edge $input_port -to $output_port] \
    -spice_file      $spice_file \
    -lib_subckt_file $stub_file \
    -model_file      $model_file \
    -power           $power \
    -ground          $ground \
    -simulator       ngspice

puts "coxtalk done"
