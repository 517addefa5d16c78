# ==============================================================================
# derated.tcl                   Derated timing of the routed logic, one corner
# ==============================================================================
set results $::env(ESSPEL_RESULTS)

# Routed netlist and its parasitics
read_liberty $::env(ESSPEL_LIBERTY)
read_verilog $results/6_final.v
link_design esspel_logic
read_spef $results/6_final.spef

# The SDC sees a built tree, so clocks are propagated and the port budgets
# count from the tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(ESSPEL_SDC)
set_propagated_clock [all_clocks]

# The derate scales every cell and net delay, on clock and data paths alike,
# 5 % up on late paths and 5 % down on early ones. The parasitics come from
# the flow's one extraction, with no RC corner of their own.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Worst paths and summary
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner $::env(ESSPEL_CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
