# =============================================================================
# a4_feedback.tcl: layout of the A4 and A5 feedback network
# =============================================================================

source [file join [file dirname [file normalize [info script]]] channel.tcl]

if {[catch {

begin_cell a4_feedback

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

tracks {sum fb vss}

# -----------------------------------------------------------------------------
# Rfb and Cfb
# -----------------------------------------------------------------------------

# Rfb is the ladder's own unit, the snake of 8 x 53.03 um that extracts as
# l = 423.97 um, so that the gain tracks the ladder's units.
# Cfb hangs below the channel and its tap strip, under Rfb.
set cfb 22.0
set x_start 4.0
set x [resistor XR_fb sky130_fd_pr__res_high_po_0p69 0.69 53.03 8 [expr {$x_start + 4.3}] p {sum fb}]
set x_end [expr {max($x - $gap, $x_start + $cfb + 1.86)}]
set tap_y [expr {$n_base - 0.8}]
mim XC_fb $cfb $x_start [expr {$tap_y - $cfb - 1.4}] sum fb

# -----------------------------------------------------------------------------
# Channel, ring and ports
# -----------------------------------------------------------------------------

# the tap strip alone uses vss
n_extent $x_start [expr {$tap_y - 0.4}] $x_end $n_base
span vss [expr {$x_start - 1.0}]

draw_tracks
ring [expr {$x_start - 1.0}] $x_end $tap_y
ports {vss min fb max sum max}
write_cell a4_feedback

} message]} {
    puts stderr "a4_feedback.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
