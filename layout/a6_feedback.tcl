# =============================================================================
# a6_feedback.tcl: layout of the C-fast driver's gain network
# =============================================================================

source [file join [file dirname [file normalize [info script]]] channel.tcl]

if {[catch {

begin_cell a6_feedback

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

set gap 1.0

tracks {vref rl1 rl2 rl3 rl4 sum rf1 rf2 rf3 rf4 rf5 rf6 fb vss}

# -----------------------------------------------------------------------------
# Divider units
# -----------------------------------------------------------------------------

# Twelve units as in A2's array, each a 50 kOhm snake of two 76.01 um segments
# that extracts as l = 152.7 um. Five leg units cannot be mirrored about the
# centre, so the leg sits at offsets -5, -3, -1, 3 and 6 and the feedback at
# -6, -4, -2, 1, 2, 4 and 5, both summing to zero about the centre dummy. A
# linear gradient then leaves the ratio at 5/12.
set units {
    XR_D_left  {vss vss}
    XR_Rf1     {sum rf1}
    XR_Rl1     {vref rl1}
    XR_Rf2     {rf1 rf2}
    XR_Rl2     {rl1 rl2}
    XR_Rf3     {rf2 rf3}
    XR_Rl3     {rl2 rl3}
    XR_D_mid   {vss vss}
    XR_Rf4     {rf3 rf4}
    XR_Rf5     {rf4 rf5}
    XR_Rl4     {rl3 rl4}
    XR_Rf6     {rf5 rf6}
    XR_Rf7     {rf6 fb}
    XR_Rl5     {rl4 sum}
    XR_D_right {vss vss}
}

set x_start 4.0
set x [unit_row sky130_fd_pr__res_high_po_1p41 1 76.01 2 $x_start p $units]
set x_end [expr {$x - $gap}]

# -----------------------------------------------------------------------------
# Cf below the channel, top plate on sum
# -----------------------------------------------------------------------------

set tap_y [expr {$n_base - 0.8}]
set cf_x [expr {($x_start + $x_end - 9.86) / 2.0}]
mim XC_f 8 $cf_x [expr {$tap_y - 9.4}] sum fb

# -----------------------------------------------------------------------------
# Channel, ring and ports
# -----------------------------------------------------------------------------

n_extent $x_start [expr {$tap_y - 0.4}] $x_end $n_base

draw_tracks
ring [expr {$x_start - 1.0}] $x_end $tap_y
ports {vss min vref min sum max fb max}
write_cell a6_feedback

} message]} {
    puts stderr "a6_feedback.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
