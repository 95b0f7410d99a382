# =============================================================================
# a2_network.tcl: layout of A2's matched resistor network
# =============================================================================

source [file join [file dirname [file normalize [info script]]] channel.tcl]

if {[catch {

begin_cell a2_network

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

set gap 1.0

tracks {
    o1 vc leak vref r1 r3 rw1 rm1 rw2 rm2 rw3 rm3 rw4 rm4 rw5 rm5 rw6 rm6
    rw7 rm7 rw8 rm8 rw9 rm9 r2 r4 ta1 tb1 ta2 tb2 inp inn fb vss
}

# -----------------------------------------------------------------------------
# Resistor array
# -----------------------------------------------------------------------------

# One row of 37 equal units, each a 50 kOhm snake of two 76.01 um segments
# that extracts as l = 152.7 um. Every two-unit or ten-unit resistor has its
# units at mirrored offsets about the centre dummy. The three-unit taps cannot
# be mirrored, so they sit at offsets that sum to zero (Ta at -3, 1, 2 and Tb
# at -2, -1, 3). A linear gradient then moves every resistor alike.
set units {
    XR_D_left  {vss vss}
    XR_Rm1     {vref rm1}
    XR_Rw1     {leak rw1}
    XR_Rw3     {rw2 rw3}
    XR_Rm3     {rm2 rm3}
    XR_Rm5     {rm4 rm5}
    XR_Rw5     {rw4 rw5}
    XR_Rw7     {rw6 rw7}
    XR_Rm7     {rm6 rm7}
    XR_R4a     {inn r4}
    XR_R2a     {inp r2}
    XR_Rm9     {rm8 rm9}
    XR_Rw9     {rw8 rw9}
    XR_R3a     {vc r3}
    XR_R1a     {o1 r1}
    XR_Ta3     {ta2 vss}
    XR_Tb2     {tb1 tb2}
    XR_Tb1     {inn tb1}
    XR_D_mid   {vss vss}
    XR_Ta1     {inp ta1}
    XR_Ta2     {ta1 ta2}
    XR_Tb3     {tb2 vss}
    XR_R1b     {r1 inp}
    XR_R3b     {r3 inn}
    XR_Rw10    {rw9 inp}
    XR_Rm10    {rm9 inn}
    XR_R2b     {r2 vref}
    XR_R4b     {r4 fb}
    XR_Rm8     {rm7 rm8}
    XR_Rw8     {rw7 rw8}
    XR_Rw6     {rw5 rw6}
    XR_Rm6     {rm5 rm6}
    XR_Rm4     {rm3 rm4}
    XR_Rw4     {rw3 rw4}
    XR_Rw2     {rw1 rw2}
    XR_Rm2     {rm1 rm2}
    XR_D_right {vss vss}
}

set x_start 4.0
set x [unit_row sky130_fd_pr__res_high_po_1p41 1 76.01 2 $x_start p $units]
set x_end [expr {$x - $gap}]

# -----------------------------------------------------------------------------
# Lead capacitors
# -----------------------------------------------------------------------------

# C2 and C4 side by side below the channel and its tap strip, top plates on
# the inputs
set lead 18.5
set tap_y [expr {$n_base - 0.8}]
set lead_y [expr {$tap_y - $lead - 1.4}]
mim XC_2 $lead $x_start $lead_y inp vref
mim XC_4 $lead [expr {$x_start + $lead + 3.06}] $lead_y inn fb

# -----------------------------------------------------------------------------
# Channel, ring and ports
# -----------------------------------------------------------------------------

# the ring passes below the channel, its tap strip and the capacitors
n_extent $x_start [expr {$tap_y - 0.4}] $x_end $n_base

draw_tracks
ring [expr {$x_start - 1.0}] $x_end $tap_y
ports {vss min o1 min vc min leak min vref min inp max inn max fb max}
write_cell a2_network

} message]} {
    puts stderr "a2_network.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
