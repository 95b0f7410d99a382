# =============================================================================
# opamp.tcl: layout of the rail-to-rail channel op-amp
# =============================================================================

source [file join [file dirname [file normalize [info script]]] channel.tcl]

# -----------------------------------------------------------------------------
# Local channel and links
# -----------------------------------------------------------------------------

# The PMOS input pair stands in a second row above the first, on a local
# channel of metal2 tracks of its own. Each local track reaches its channel
# track through one metal3 link in the left margin, where no NMOS riser runs.
proc begin_local {nets top} {
    global track_y pitch span_min span_max saved local_list
    set local_list $nets
    set index 0
    foreach net $nets {
        set saved($net) [list $track_y($net) [array get span_min $net] [array get span_max $net]]
        array unset span_min $net
        array unset span_max $net
        set track_y($net) [expr {$top - $index * $pitch}]
        incr index
    }
}

proc end_local {links} {
    global track_y track_w span_min span_max saved local_list
    foreach net $local_list {
        set x [dict get $links $net]
        set local_y $track_y($net)
        span $net $x
        hwire m2 $local_y [expr {$span_min($net) - 0.2}] [expr {$span_max($net) + 0.2}] $track_w
        lassign $saved($net) track_y($net) main_min main_max
        array unset span_min $net
        array unset span_max $net
        array set span_min $main_min
        array set span_max $main_max
        vwire m3 $x $track_y($net) $local_y
        via via2 $x $local_y
        via via2 $x $track_y($net)
        span $net $x
    }
}

# -----------------------------------------------------------------------------
# Miller capacitor
# -----------------------------------------------------------------------------

# A row of MIM units whose bottom plates (metal3) join across the gaps and
# whose top plates (metal4) rise to a bus above the row. The bottom plate
# leaves on metal3 and the bus on metal4, each to its track at a link in the
# left margin.
proc mim_row {name size count x y top bottom top_link bottom_link} {
    global track_y
    set pitch [expr {$size + 3.06}]
    set half [expr {$size / 2.0}]
    set width [expr {($count - 1) * $pitch + $size + 1.86}]
    set cy [expr {$y - $half - 0.2}]
    set first [expr {$x + $half + 0.93}]
    generate sky130_fd_pr__cap_mim_m3_1 $name [list w $size l $size nx $count] \
        [expr {$first + ($count - 1) * $pitch / 2.0}] $cy
    set plate_y1 [expr {$cy - $half - 0.2}]
    set bus_y [expr {$y + 1.0}]
    for {set k 0} {$k < $count} {incr k} {
        set ux [expr {$first + $k * $pitch}]
        if {$k > 0} {
            rect m3 [expr {$ux - $pitch + $half + 0.9}] $plate_y1 [expr {$ux - $half - 0.9}] $y
        }
        vwire m4 [expr {$ux - 0.73}] $cy [expr {$bus_y + 0.25}] 0.5
    }
    set last [expr {$first + ($count - 1) * $pitch - 0.73}]
    hwire m4 $bus_y [expr {$top_link - 0.25}] [expr {$last + 0.25}] 0.5

    set ty $track_y($top)
    vwire m4 $top_link $bus_y $ty 0.5
    via via3 $top_link $ty
    rect m3 [expr {$top_link - 0.3}] [expr {$ty - 0.3}] [expr {$top_link + 0.3}] [expr {$ty + 0.3}]
    via via2 $top_link $ty
    span $top $top_link

    set ty $track_y($bottom)
    hwire m3 $cy [expr {$bottom_link - 0.25}] [expr {$x + 0.5}] 0.5
    vwire m3 $bottom_link $cy $ty 0.5
    via via2 $bottom_link $ty
    span $bottom $bottom_link
    extent $x $plate_y1 [expr {$x + $width}] $y
}

if {[catch {

begin_cell opamp

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

tracks {
    vdd ib tail_p bottom_left bottom_right inp inn steer switch_gate
    switch_top bias_top bias_p source_left source_right top_left top_right
    fold_right fold_left mirror drive rz out comp bias_pc bias_nc bias_n tail_n
    vss
}

# A p-tap strip between the stack row and the NMOS devices lets their
# fingers reach 25 um within LU.2's 15 um of a tap.
set n_base [expr {$n_stack - 1.6}]
set n_bottom $n_base
set n_strip_y [expr {$n_base + 0.8}]
set late_dummies {}

# Links in the left margin. The capacitor's two links are wide and land on
# metal3 pads, so they stand a little further apart.
array set link {
    tail_p 1.0  bottom_left 1.8  bottom_right 2.6  inp 3.4  inn 4.2
    steer  5.0  switch_gate 5.8  comp         6.8  out 7.8
}
set tap_x1 9.0
set start  11.4
extent 0.5 $track_y(vss) $tap_x1 $track_y(vdd)

# -----------------------------------------------------------------------------
# First PMOS row: bias mirror, output, folding mirrors and loads
# -----------------------------------------------------------------------------

set x $start
set well_start $x
set x [expr {$x + 1.6}]

# MB1 (a), MB2 (b) and the six tail units (T) about a common centre
set order {T T T a b T T T}
set mirror_x $x
set x [mos XMB_mirror p 16 2 18 $x [pair_stripes vdd $order \
    {T tail_p a ib b bias_nc}] ""]
pair_gates XMB_mirror p $mirror_x 2 [string map {T A a A b A} $order] ib "" vdd \
    [expr {$p_base + 20 + 0.32 + 0.8}]

# output source, clear of the mirror's gate riser
set x [expr {$x + 1.0}]
set x [mos XMO1 p 15 0.8 2 $x {out vdd out} drive]

# cascodes MF3 and MF4, then the mirror MF1 and MF2, as ABBA quads
# between shorted dummies
foreach {name drain source gate} {
    XMF3_dummy_l vdd    vdd       vdd
    XMF3_a       mirror top_left  bias_pc  XMF4_a drive  top_right bias_pc
    XMF4_b       drive  top_right bias_pc  XMF3_b mirror top_left  bias_pc
    XMF3_dummy_r vdd    vdd       vdd
} {
    set x [mos $name p 20 1 1 $x [list $drain $source] $gate]
}
foreach {name drain source gate} {
    XMF1_dummy_l vdd       vdd          vdd
    XMF1_a       top_left  source_left  mirror  XMF2_a top_right source_right mirror
    XMF2_b       top_right source_right mirror  XMF1_b top_left  source_left  mirror
    XMF1_dummy_r vdd       vdd          vdd
} {
    set x [mos $name p 10 10 1 $x [list $drain $source] $gate]
}

# NMOS pair loads: MN1 and MN2 in the middle, each x3 copy about its own
# diode's centre, a dummy at each end
set x [mos XMN_dummy_l p 20 20 1 $x {vdd vdd} vdd]
foreach {name drain gate} {
    XMN3_a bottom_left  fold_right  XMN4_a bottom_right fold_left
    XMN3_b bottom_left  fold_right  XMN1   fold_right   fold_right
    XMN2   fold_left    fold_left   XMN4_b bottom_right fold_left
    XMN4_c bottom_right fold_left   XMN3_c bottom_left  fold_right
} {
    set x [mos $name p 20 20 1 $x [list $drain vdd] $gate]
}
set x [mos XMN_dummy_r p 20 20 1 $x {vdd vdd} vdd]
set x [mos XMB4 p 10 10 1 $x {bias_p bias_top} bias_p]
set well_end [expr {$x - $gap}]
set row_top [expr {$p_base + 20 + 0.32}]
set tap_y [well vdd $well_start $well_end $row_top]

# switch reference in a well on its own source
set x [expr {$x + 4.0}]
set well_start $x
set x [expr {$x + 1.6}]
set x [mos XMB6 p 15 1 1 $x {switch_gate switch_top} switch_gate]
set well_end [expr {$x - $gap}]
well switch_top $well_start $well_end [expr {$p_base + 15 + 0.32}]

# -----------------------------------------------------------------------------
# Second PMOS row: the input pair and the steering device in the tail well
# -----------------------------------------------------------------------------

set local_top [expr {$tap_y + 0.7 + 1.6 + 6 * $pitch}]
begin_local {tail_p bottom_left bottom_right inp inn steer switch_gate} $local_top
set row1_p_base $p_base
set p_base [expr {$local_top + 2.0}]

set x $start
set well_start $x
set x [expr {$x + 1.6}]
set x [mos XMS1 p 22.5 1 2 $x {steer tail_p steer} switch_gate]

# PMOS pair: drains A B B A, two fingers each (A = MI1 on inp), dummies at
# the ends
set order {}
for {set k 0} {$k < 10} {incr k} {lappend order A B B A}
set pair_x $x
set x [mos XMI p 25 4 82 $x [pair_stripes tail_p $order \
    {A bottom_right B bottom_left}] ""]
set well_end [expr {$x - $gap}]
set pair_top [expr {$gate_pad(XMI) + 0.8 + 0.2}]
set pair_tap_y [expr {$pair_top + 0.8}]
pair_gates XMI p $pair_x 4 $order inp inn tail_p $pair_tap_y
well tail_p $well_start $well_end $pair_top

set links {}
foreach net {tail_p bottom_left bottom_right inp inn steer switch_gate} {
    lappend links $net $link($net)
}
end_local $links
set p_base $row1_p_base

# -----------------------------------------------------------------------------
# NMOS row: resistors, bias mirrors, cascodes and the NMOS pair
# -----------------------------------------------------------------------------

# Segment lengths are trimmed against the extraction, which moves in steps of
# up to 1.5 um as the generator rounds each segment.
set x $start
set x [resistor XRF1 sky130_fd_pr__res_high_po_2p85 2 21.995 12 $x n {vdd source_left}]
set x [resistor XRF2 sky130_fd_pr__res_high_po_2p85 2 21.995 12 $x n {vdd source_right}]
set x [resistor XRF3 sky130_fd_pr__res_high_po_2p85 2 20.1 10 $x n {bottom_left vss}]
set x [resistor XRF4 sky130_fd_pr__res_high_po_2p85 2 20.1 10 $x n {bottom_right vss}]
set x [resistor XRB2 sky130_fd_pr__res_high_po_0p35 0.35 19.065 8 $x n {bias_nc bias_n}]
set x [resistor XRB3 sky130_fd_pr__res_high_po_0p35 0.35 20.94 4 $x n {vdd bias_top}]
set x [resistor XRB4 sky130_fd_pr__res_high_po_0p35 0.35 15.94 4 $x n {bias_p bias_pc}]
set x [resistor XRB5 sky130_fd_pr__res_high_po_0p35 0.35 21.925 2 $x n {vdd switch_top}]
# RC1a and RC1b, the nulling resistor in two halves with rz between them
set x [resistor XRC1a sky130_fd_pr__res_high_po_0p35 0.35 6.8 2 $x n {rz drive}]
set x [resistor XRC1b sky130_fd_pr__res_high_po_0p35 0.35 6.8 2 $x n {comp rz}]

# MO2's four units about MB3, MB5 and MB7
set x [expr {$x + 1.8}]
set order {O O a b c O O}
set sink_x $x
set x [mos XMB_sink n 10 1 16 $x [pair_stripes vss $order \
    {O out a bias_n b bias_pc c switch_gate}] ""]
# Dummy gates of 1 um fingers are too close to the source stripes for risers
# of their own, so they go down to the tap strip under the row.
pair_gates XMB_sink n $sink_x 1 [string map {O A a A b A c A} $order] bias_n "" vss later

# MS2's three units and MT2
set x [expr {$x + 0.8}]
set order {S S T S}
set steer_x $x
set x [mos XMS_steer n 5 2 10 $x [pair_stripes vss $order {S steer T tail_n}] ""]
pair_gates XMS_steer n $steer_x 2 [string map {S A T A} $order] steer "" vss
set x [expr {$x + 0.8}]

# cascodes MF5 and MF6 as an ABBA quad
foreach {name drain source} {
    XMF5_a mirror bottom_left XMF6_a drive bottom_right
    XMF6_b drive bottom_right XMF5_b mirror bottom_left
} {
    set x [mos $name n 25 8 2 $x [list $drain $source $drain] bias_nc]
}

# NMOS pair: drains A B B A, two fingers each (A = MI3 on inp), dummies at
# the ends
set order {}
for {set k 0} {$k < 6} {incr k} {lappend order A B B A}
set x [expr {$x + 1.0}]
set pair_x $x
set x [mos XMI_n n 25 2 50 $x [pair_stripes tail_n $order \
    {A fold_right B fold_left}] ""]
set n_end $x
set n_pad_y $gate_pad(XMI_n)
n_extent $pair_x [expr {$n_pad_y - 1.0}] $x $n_pad_y
set n_tap_y [expr {$n_bottom - 0.8}]
pair_gates XMI_n n $pair_x 2 $order inp inn tail_n
foreach {gx pad_y} $late_dummies {
    vwire m1 $gx $pad_y $n_tap_y
}

# upper tap strip, joined to the ring's riser at tap_x1
strip mvpsd mvpsc $tap_x1 [expr {$n_end - 1.0}] $n_strip_y li
via mcon $tap_x1 $n_strip_y

# Miller capacitor over the NMOS row, bottom plate on out
mim_row XCC1 30 9 $start [expr {$n_base - 0.3}] comp out $link(comp) $link(out)

# -----------------------------------------------------------------------------
# Channel, ring and ports
# -----------------------------------------------------------------------------

draw_tracks
ring $tap_x1 [expr {$n_end - 1.0}] $n_tap_y
ports {vdd min vss min ib min inp min inn min out min rz max comp max}
write_cell opamp

} message]} {
    puts stderr "opamp.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
