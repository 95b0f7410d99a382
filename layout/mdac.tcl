# =============================================================================
# mdac.tcl: layout of the 6-bit R-2R ladder and its switches
# =============================================================================

source [file join [file dirname [file normalize [info script]]] channel.tcl]

if {[catch {

begin_cell mdac

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

# legs, taps and mids are rows shared by nets that never overlap in x
tracks {
    vdd sum vref b5_bar b5_buf b4_bar b4_buf b3_bar b3_buf b2_bar b2_buf
    b1_bar b1_buf b0_bar b0_buf legs b5 b4 b3 b2 b1 b0 vin taps mids vss
}
share_rows {
    legs {leg5 leg4 leg3 leg2 leg1 leg0 legt}
    taps {tap4 tap3 tap2 tap1 tap0}
    mids {mid5 mid4 mid3 mid2 mid1 mid0 midt}
}

# -----------------------------------------------------------------------------
# Ladder: every unit in one array, a dummy at each end
# -----------------------------------------------------------------------------

# Eight runs of 53.03 um extract as l = 423.97 um, the schematic's value. The
# rpm implant reaches 0.29 um past the poly with notched corners, so units
# stand 1.5 um apart to keep the 0.84 um rpm spacing.
set unit_gen sky130_fd_pr__res_high_po_0p69
set unit_w   0.69
set unit_l   53.03
set unit_nx  8
set unit_gap 1.5

set units {
    XR_dummy_l {vss vss}
    XR5b {leg5 mid5} XR5a {mid5 vin}  XRs5 {vin tap4}
    XR4b {leg4 mid4} XR4a {mid4 tap4} XRs4 {tap4 tap3}
    XR3b {leg3 mid3} XR3a {mid3 tap3} XRs3 {tap3 tap2}
    XR2b {leg2 mid2} XR2a {mid2 tap2} XRs2 {tap2 tap1}
    XR1b {leg1 mid1} XR1a {mid1 tap1} XRs1 {tap1 tap0}
    XR0b {leg0 mid0} XR0a {mid0 tap0}
    XRta {tap0 midt} XRtb {midt legt}
    XR_dummy_r {vss vss}
}

set array_x 2.0
set x $array_x
foreach {name nets} $units {
    set unit_x($name) $x
    set x [expr {[resistor $name $unit_gen $unit_w $unit_l $unit_nx $x n $nets] - $gap + $unit_gap}]
}
set array_end [expr {$x - $unit_gap}]

# -----------------------------------------------------------------------------
# Switches: one well per arm on its leg, above the arm's 2R units
# -----------------------------------------------------------------------------

set switch_w  10
set switch_l  0.5
set switch_nf 4

foreach bit {5 4 3 2 1 0} {
    set x [expr {$unit_x(XR${bit}b) + 1.0}]
    set well_start $x
    set x [expr {$x + 1.6}]
    set leg leg$bit
    set x [mos XMsum$bit p $switch_w $switch_l $switch_nf $x \
        [list $leg sum $leg sum $leg] b${bit}_bar]
    set x [mos XMref$bit p $switch_w $switch_l $switch_nf $x \
        [list $leg vref $leg vref $leg] b${bit}_buf]
    well $leg $well_start [expr {$x - $gap}] [expr {$p_base + $switch_w + 0.32}]
}

# termination leg, always on
set x [expr {$unit_x(XRta) + 1.0}]
set well_start $x
set x [expr {$x + 1.6}]
set x [mos XMdummy p $switch_w $switch_l $switch_nf $x {legt vref legt vref legt} vss]
well legt $well_start [expr {$x - $gap}] [expr {$p_base + $switch_w + 0.32}]

# -----------------------------------------------------------------------------
# Bit drivers: inverter and buffer for each bit, right of the ladder
# -----------------------------------------------------------------------------

set driver_x [expr {$array_end + 6.0}]
set x $driver_x
set well_start $x
set x [expr {$x + 1.6}]
set column_x $x
foreach bit {5 4 3 2 1 0} {
    set x [mos XMinv${bit}p p 2 0.5 1 $x [list b${bit}_bar vdd] b$bit]
    set x [mos XMbuf${bit}p p 2 0.5 1 $x [list b${bit}_buf vdd] b${bit}_bar]
}
set driver_end [expr {$x - $gap}]
well vdd $well_start $driver_end [expr {$p_base + 2 + 0.32}]

set x $column_x
foreach bit {5 4 3 2 1 0} {
    set x [mos XMinv${bit}n n 1 0.5 1 $x [list b${bit}_bar vss] b$bit]
    set x [mos XMbuf${bit}n n 1 0.5 1 $x [list b${bit}_buf vss] b${bit}_bar]
}
set driver_tap_y [expr {$gate_pad(XMinv0n) - 1.0}]

# -----------------------------------------------------------------------------
# Channel, ring and ports
# -----------------------------------------------------------------------------

# ports at the cell's edges: supplies and analog pins left, bits right
foreach net {vdd vin vref sum} {span $net $array_x}
foreach bit {0 1 2 3 4 5} {span b$bit $driver_end}

draw_tracks
ring [expr {$driver_x - 1.0}] $driver_end $driver_tap_y
ports {vdd min vss min vin min vref min sum min b0 max b1 max b2 max b3 max b4 max b5 max}
write_cell mdac

} message]} {
    puts stderr "mdac.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
