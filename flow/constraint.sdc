# ==============================================================================
# constraint.sdc                Control logic clocks and port budgets
# ==============================================================================
# Port budgets from the tree's mean arrival (at_mean_arrival)
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# REF and DIV are timed at 156.25 MHz and 200 MHz. DIV runs at the oscillator
# over 32, and 200 MHz covers the highest band that the vco bench has read
# at any corner or crossing (5.66 GHz).
create_clock -name REF -period 6.4 [get_ports REF]
create_clock -name DIV -period 5.0 [get_ports DIV]

# CTRL_CLK toggles on the falling REF edge. Its generated clock sits on the
# output of the one register that REF clocks on its falling edge, found from
# REF so that no instance is named, since synthesis renames them.
set ctrl_source [all_registers -fall_clock [get_clocks REF] -output_pins]
if {[llength $ctrl_source] != 1} {
    error "constraint.sdc: expected one register on the falling REF edge, found [llength $ctrl_source]"
}
create_generated_clock -name CTRL_CLK -source [get_ports REF] -edges {2 4 6} $ctrl_source

# Jitter and margin
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
# The reference buffer, the divider, the comparators and the host are taken
# to drive like a kit buffer of size 2, and every output sees a kit inverter
# and its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
set ctrl_outside [at_mean_arrival CTRL_CLK]
set ref_outside  [at_mean_arrival REF]

set register_inputs [get_ports {REG_ADDR[*] REG_WDATA[*] REG_WE}]
set level_outputs   [get_ports {PD EN DZEN DZWIDE DZCLR FB PRESET C[*] F[*] LOCK LOL}]
set async_inputs    [get_ports {RST_N HI LO DZFLAG}]

# Register port: the host runs on CTRL_CLK and is given a third of the
# period for its clock-to-output and its wires, and as much for its setup.
# Its fastest clock-to-output is taken as 0.5 ns and its hold as 0.
set_input_delay  -max 4.3 {*}$ctrl_outside $register_inputs
set_input_delay  -min 0.5 {*}$ctrl_outside $register_inputs
set_output_delay -max 4.3 {*}$ctrl_outside [get_ports {REG_RDATA[*]}]
set_output_delay -min 0.0 {*}$ctrl_outside [get_ports {REG_RDATA[*]}]

# Codes, enables and status. Each code and enable drives a kit inverter at
# an analog block, which switches a bank unit, a pump or a filter resistor,
# and LOCK and LOL are read as levels. Nothing samples them on an edge, so
# they are only held to settle within a third of the cycle.
set_output_delay -max 8.5 {*}$ctrl_outside $level_outputs
set_output_delay -min 0.0 {*}$ctrl_outside $level_outputs

# DRST leaves on the rising REF edge and is given half a reference period
# to reach the divider, so that the release stays in the half period where
# the logic places it.
set_output_delay -max 3.2 {*}$ref_outside [get_ports DRST]
set_output_delay -min 0.0 {*}$ref_outside [get_ports DRST]

# ------------------------------------------------------------------------------
# Crossings and asynchronous inputs
# ------------------------------------------------------------------------------
# RST_N, HI, LO and DZFLAG are asynchronous and enter through two-flop
# synchronisers or reset synchronisers. They are held to 2 ns from the port
# to the first register, with no hold check. Their delay names REF, whose
# edge at the port carries no latency, so the bound counts from the port.
set_input_delay 0.0 -clock REF $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The Gray count crosses from DIV to CTRL_CLK, and DRST clears the counter
# from the REF side. Each bit is bounded by one DIV period, so the Gray code
# never shows two bits changing in one capture window.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks DIV] -to [get_clocks CTRL_CLK]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks REF] -to [get_clocks DIV]
set_false_path -hold -from [get_clocks DIV] -to [get_clocks CTRL_CLK]
set_false_path -hold -from [get_clocks REF] -to [get_clocks DIV]
