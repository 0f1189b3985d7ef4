# boostif_ctrl timing constraints

current_design boostif_ctrl

# Register clock, 100 MHz, twice the rate the function bench uses
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Propagate the clock once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Drive from the chip's control logic, load by the level shifter inputs and their wires
set data_inputs [get_ports {rst_n load_gain load_trim gain[*] trim[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Inputs come from registers on the same clock and have 40 % of the period
set_input_delay -max [expr {0.4 * $period}] -clock clk $data_inputs
set_input_delay -min 0.0 -clock clk $data_inputs

# Outputs only set static switches, but must settle within half a period
set_output_delay -max [expr {0.5 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Derate cells and nets by 5 % both ways
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
