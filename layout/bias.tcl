# =============================================================================
# bias.tcl: layout of the NMOS bias mirror
# =============================================================================

source [file join [file dirname [file normalize [info script]]] channel.tcl]

if {[catch {

begin_cell bias

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

tracks {vdd ib1 ib2 ib3 ib4 ib5 ib6 ibias vss}

# -----------------------------------------------------------------------------
# Mirror: the two reference halves (M1, M2) among the six outputs
# -----------------------------------------------------------------------------

# M3 M4 M1 M5 M6 M2 M7 M8, each two 5 um fingers, dummies at the ends
set x 4.0
set mirror_x $x
set order {ib1 ib2 ibias ib3 ib4 ibias ib5 ib6}
set x [mos XM_mirror n 5 8 18 $x [pair_stripes vss $order] ""]
pair_gates XM_mirror n $mirror_x 8 [lrepeat 8 A] ibias "" vss
set n_end $x

# vdd has no device here; its track runs the width of the cell for the
# level above, and the ring encloses the channel
span vdd $mirror_x
span vdd [expr {$n_end - $gap}]
extent [expr {$mirror_x - 1.0}] $track_y(vss) [expr {$n_end - $gap}] [expr {$track_y(vdd) + 0.5}]

# -----------------------------------------------------------------------------
# Channel, ring and ports
# -----------------------------------------------------------------------------

draw_tracks
ring 2.0 [expr {$n_end - 1.0}] [expr {$n_bottom - 0.8}]
ports {vdd min vss min ibias min ib1 max ib2 max ib3 max ib4 max ib5 max ib6 max}
write_cell bias

} message]} {
    puts stderr "bias.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
