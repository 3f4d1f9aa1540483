# ----------------------------------------------------------------------
# timed_path.tcl  Arrival of one timed path from OpenSTA
# ----------------------------------------------------------------------
# Sourced by a wrapper that sets the variables below, run as
# sta -no_init -no_splash -exit wrapper.tcl

foreach name {liberty verilog top input_port output_port edge transition wires} {
    if {![info exists $name]} {
        puts "Error: timed_path.tcl: variable $name is not set"
        exit 1
    }
}

switch -- $edge {
    rise    { set from_edge -rise_from }
    fall    { set from_edge -fall_from }
    default {
        puts "Error: timed_path.tcl: edge $edge is neither rise nor fall"
        exit 1
    }
}

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

read_liberty $liberty
read_verilog $verilog
link_design  $top

set_input_transition $transition [get_ports $input_port]
set_load             0           [get_ports $output_port]
foreach {net value} $wires {
    set_load $value [get_nets $net]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

report_checks -unconstrained -path_delay max $from_edge [get_ports $input_port] \
    -to [get_ports $output_port] -fields {slew cap input_pins} -format full -digits 5
