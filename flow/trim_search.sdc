# Trim search constraints

set period 100
set strobe_to_step_min 5.2
set strobe_to_step_max 8.2
set decision_delay 1.3
set settling 60

create_clock -name trim_clk -period $period [get_ports trim_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks trim_clk]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load [get_property [lindex [get_lib_pins */sky130_fd_sc_hd__inv_1/A] 0] capacitance] [all_outputs]

set_input_delay -clock trim_clk -clock_fall -max [expr {$period - $strobe_to_step_min + $decision_delay}] [get_ports decision]
set_input_delay -clock trim_clk -clock_fall -min [expr {$period - $strobe_to_step_max}] [get_ports decision]

set_output_delay -clock trim_clk -clock_fall -max [expr {$settling + $strobe_to_step_max}] [all_outputs]
set_output_delay -clock trim_clk -clock_fall -min [expr {$strobe_to_step_min - $decision_delay}] [all_outputs]

# The reset is released well before the first trim_clk edge and stays high
# through the search, so its paths are not timed against the clock.
set_false_path -from [get_ports rst_n]
