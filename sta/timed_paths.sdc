# ------------------------------------------------------------------------------
# timed_paths.sdc   Clock, input ramps and loads of the timed paths
# ------------------------------------------------------------------------------
# Times in ns and loads in pF. The ngspice testbench reads the same values from
# this file, so a change here moves both sides of the comparison.

create_clock -name clk -period 4.0 [get_ports clk]

# The clock is ideal at its port and propagated through the cells, so that the
# clock gate's delay counts and register clock pins see the port's slew.
set_propagated_clock [all_clocks]

set_input_transition 0.05 [get_ports clk]
set_input_transition 0.10 [get_ports d]
set_input_delay      3.0  -clock clk [get_ports d]

set_output_delay     0.0  -clock clk [get_ports q]
set_load             0.01 [get_ports q]
