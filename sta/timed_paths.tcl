# ------------------------------------------------------------------------------
# timed_paths.tcl   Arrivals at the endpoints of one timed path
# ------------------------------------------------------------------------------
# Sourced by the script that python -m jigsaw paths writes into build/paths/,
# which sets libraries, design, top, constraints and endpoints before it.

# Design and constraints
foreach library $libraries {
    read_liberty $library
}
read_verilog $design
link_design $top
read_sdc $constraints

# One report per endpoint and edge, each between marker lines so that a
# report that is missing or cut short is seen by the reader
foreach endpoint $endpoints {
    lassign $endpoint start end
    if {[string first / $end] >= 0} {
        set target [get_pins $end]
    } else {
        set target [get_ports $end]
    }
    foreach edge {rise fall} {
        puts "@@ begin $start $end $edge"
        report_checks -from [get_pins $start] -${edge}_to $target -path_delay max -unconstrained \
            -format full_clock_expanded -fields {capacitance slew input_pin} -digits 4
        puts "@@ end $start $end $edge"
    }
}
