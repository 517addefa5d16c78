# ==============================================================================
# post_cts.tcl                  Release clock delay, budgets and repair
# ==============================================================================
# The DRST register takes the request half a REF period after CTRL_CLK
# launches it. CTRL_CLK reaches its registers through the REF tree, the
# divider register and a tree of its own, about 2.4 ns after REF reaches
# the DRST register at the slow corner, which left the request 0.76 ns
# short. Three delay cells bring that register's clock level with CTRL_CLK's
# registers again, as the logic was written for. Its hold checks against
# CTRL_CLK keep half a period.
set release_clock [all_registers -rise_clock [get_clocks REF] -clock_pins]
if {[llength $release_clock] != 1} {
    error "post_cts.tcl: expected one register on the rising REF edge, found [llength $release_clock]"
}
foreach stage {1 2 3} {
    set delay [insert_buffer -buffer_cell sky130_fd_sc_hd__clkdlybuf4s50_1 -load_pins $release_clock \
                   -buffer_name release_delay$stage -net_name release_clock$stage]
    set_dont_touch $delay
}
detailed_placement
estimate_parasitics -placement

# Port budgets on the built tree
set ::clock_tree_built 1
read_sdc $::env(ESSPEL_SDC)

# Timing repair
repair_timing_helper
detailed_placement
check_placement -verbose
