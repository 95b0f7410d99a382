# =============================================================================
# reg.sdc: control register and its chained pair
# =============================================================================

source /opt/signoff/sdc.tcl

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

# 20 MHz is the highest sclk rate the register is signed off for. A slower
# sclk only widens every margin, the neighbour hop's included.
set period       50.0

# Neighbour hop budgets (ns)
set hop_skew      2.0
set sdo_late      3.0
set sdo_early     0.3
set setup_next    1.0
set hold_next     0.5

# Host and level shifter budgets (ns)
set host_late     5.0
set host_early    0.3
set code_budget  10.0

create_clock -name sclk -period $period [get_ports sclk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Drive and load
# -----------------------------------------------------------------------------

set host_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_full_name $port] ne "sdi"} { lappend host_inputs $port }
}
set code_outputs {}
foreach port [all_outputs] {
    if {[get_full_name $port] ne "sdo"} { lappend code_outputs $port }
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [get_ports sdo]
set_load 0.02 $code_outputs

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set outside [at_mean_arrival sclk]

# Every input changes after a falling sclk edge, as the upstream neighbour's
# sdo does. The neighbour's sclk may lead or lag this one by hop_skew.
set_input_delay {*}$outside -clock_fall -max [expr {$sdo_late + $hop_skew}] [get_ports sdi]
set_input_delay {*}$outside -clock_fall -min [expr {$sdo_early - $hop_skew}] [get_ports sdi]

# The host drives load and rst_n as it drives the first sdi, so the release
# of rst_n is timed for recovery and removal like a data input.
set_input_delay {*}$outside -clock_fall -max $host_late $host_inputs
set_input_delay {*}$outside -clock_fall -min $host_early $host_inputs

# The downstream neighbour captures sdo on its rising edge
set_output_delay {*}$outside -max [expr {$setup_next + $hop_skew}] [get_ports sdo]
set_output_delay {*}$outside -min [expr {-$hold_next - $hop_skew}] [get_ports sdo]

# The level shifters hold no clock. The budget only keeps the code paths
# bounded, well inside a period.
set_output_delay {*}$outside -max $code_budget $code_outputs
set_output_delay {*}$outside -min 0.0 $code_outputs
