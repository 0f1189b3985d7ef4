# boostif_ctrl timing at one corner

read_liberty $::env(BOOSTIF_LIBERTY)
read_verilog $::env(BOOSTIF_NETLIST)
link_design boostif_ctrl
read_spef $::env(BOOSTIF_SPEF)

set ::clock_tree_built 1
source $::env(BOOSTIF_SDC)

# Count drivers that the SPEF leaves without parasitics
report_parasitic_annotation

# Warn on unclocked, unconstrained or looped paths; 1 means none was found
puts "check_setup_clean = [check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -loops -generated_clocks]"

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
