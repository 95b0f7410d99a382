# =============================================================================
# channel.tcl: drawing procedures shared by the leaf layouts
# =============================================================================

# Every leaf is drawn about a channel of metal2 tracks, one per net. PMOS
# devices and the p-side resistors stand above it and reach their tracks in
# metal1; NMOS devices and the n-side parts hang below it and rise in metal3,
# so the two sides never meet on one layer. A script calls begin_cell, changes
# any of the channel's dimensions below, calls tracks with its net list,
# places its devices with mos, resistor and mim, and ends with draw_tracks,
# ring, ports and write_cell.

# -----------------------------------------------------------------------------
# Cell and channel dimensions
# -----------------------------------------------------------------------------

set pitch      0.8
set track_w    0.4
set gap        2.0
set p_base     2.0

proc begin_cell {name} {
    cellname rename (UNNAMED) $name
    snap internal
    drc off
}

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------

proc tracks {nets} {
    global track_y pitch n_stack n_base extents n_bottom track_list risers shared_rows
    set track_list $nets
    set index 0
    foreach net $nets {
        set track_y($net) [expr {-$index * $pitch}]
        incr index
    }
    set n_stack [expr {-($index - 1) * $pitch - 1.0}]
    set n_base  [expr {$n_stack - 0.6}]
    set extents     {}
    set n_bottom    $n_base
    set risers      {}
    set shared_rows {}
}

# Nets that never overlap in x can share one row's track. draw_tracks stops
# the script if two of them come within 1 um, because they would be shorted
# without any error from the drawing.
proc share_rows {rows} {
    global track_y track_list shared_rows
    foreach {row nets} $rows {
        foreach net $nets {
            set track_y($net) $track_y($row)
            lappend track_list $net
        }
    }
    lappend shared_rows {*}$rows
}

# -----------------------------------------------------------------------------
# Paint and vias
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um \
        [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
}

proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]
}

proc via {kind x y} {
    set half [dict get {mcon 0.09 via1 0.135 via2 0.145 via3 0.165} $kind]
    box [expr {$x - $half}]um [expr {$y - $half}]um \
        [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${kind}_draw
}

proc span {net x} {
    global span_min span_max
    if {![info exists span_min($net)] || $x < $span_min($net)} {set span_min($net) $x}
    if {![info exists span_max($net)] || $x > $span_max($net)} {set span_max($net) $x}
}

# PMOS side: metal1 down to the track
proc drop {x y net} {
    global track_y
    set ty $track_y($net)
    vwire m1 $x [expr {$ty - 0.13}] $y
    via via1 $x $ty
    span $net $x
}

# NMOS side: metal1 up to the stack row, metal3 on to the track. Each riser
# is logged as x, top and net for scripts that must keep metal3 clear of it.
proc rise {x y net} {
    global track_y n_stack risers
    set ty $track_y($net)
    vwire m1 $x $y [expr {$n_stack + 0.13}]
    via via1 $x $n_stack
    via via2 $x $n_stack
    vwire m3 $x $n_stack $ty
    via via2 $x $ty
    span $net $x
    lappend risers [list $x $ty $net]
}

proc connect {side x y net} {
    if {$side eq "p"} {drop $x $y $net} else {rise $x $y $net}
}

proc extent {x1 y1 x2 y2} {
    global extents
    lappend extents [list $x1 $y1 $x2 $y2]
}

proc n_extent {x1 y1 x2 y2} {
    global n_bottom
    set n_bottom [expr {min($n_bottom, $y1)}]
    extent $x1 $y1 $x2 $y2
}

# -----------------------------------------------------------------------------
# Devices from the kit's generators
# -----------------------------------------------------------------------------

proc generate {gen name params x y {orient 0}} {
    box 0um 0um 0um 0um
    set p [sky130::${gen}_defaults]
    foreach {key value} $params {dict set p $key $value}
    magic::gencell sky130::$gen $name {*}$p
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# MOS cell with stripe 0 at x, P on p_base with its gates contacted on top, N
# from n_base with its gates contacted below; returns the gate pad's y. The
# generator centres a device on its bounding box, which with gate contacts on
# one side moves the channel by 0.18 (P) or 0.155 (N) um. The native variant
# of N is drawn alike, since its generator places stripes, gate contacts and
# bounding box as nfet_g5v0d10v5's does.
proc mos_cell {name side w l nf x {variant ""}} {
    global p_base n_base gate_pad
    set step [expr {$l + 0.29}]
    set cx [expr {$x + $nf * $step / 2.0}]
    if {$side eq "p"} {
        set gen sky130_fd_pr__pfet_g5v0d10v5
        set cy [expr {$p_base + $w / 2.0 + 0.18}]
        set pad_y [expr {$p_base + $w + 0.32}]
        set contacts {topc 1 botc 0}
    } else {
        set gen sky130_fd_pr__nfet_g5v0d10v5
        if {$variant eq "native"} {set gen sky130_fd_pr__nfet_05v0_nvt}
        set cy [expr {$n_base - $w / 2.0 - 0.155}]
        set pad_y [expr {$n_base - $w - 0.275}]
        set contacts {topc 0 botc 1}
    }
    generate $gen $name [concat [list w $w l $l nf $nf guard 0] $contacts] $cx $cy
    set gate_pad($name) $pad_y
    return $pad_y
}

# MOS with its stripes on the tracks of nets and its gates on one pad line to
# the gate track. An empty gate net leaves the gates to the caller.
proc mos {name side w l nf x nets gate {variant ""}} {
    global p_base n_base gap
    set step [expr {$l + 0.29}]
    set pad_y [mos_cell $name $side $w $l $nf $x $variant]
    if {$side eq "p"} {set edge $p_base} else {set edge $n_base}
    set j 0
    foreach net $nets {
        connect $side [expr {$x + $j * $step}] $edge $net
        incr j
    }
    if {$gate ne ""} {
        set riser [expr {$x - 0.8}]
        set last [expr {$x + ($nf - 0.5) * $step + ($l - 0.08) / 2.0}]
        hwire m1 $pad_y [expr {$riser - 0.15}] $last 0.23
        if {$side eq "p"} {
            connect p $riser [expr {$pad_y + 0.115}] $gate
        } else {
            connect n $riser [expr {$pad_y - 0.115}] $gate
        }
    }
    if {$side eq "p"} {
        extent [expr {$x - 1.0}] $p_base [expr {$x + $nf * $step}] [expr {$pad_y + 0.2}]
    } else {
        n_extent [expr {$x - 1.0}] [expr {$pad_y - 0.2}] [expr {$x + $nf * $step}] $n_base
    }
    return [expr {$x + $nf * $step + $gap}]
}

# Poly resistor as a snake with both ends on the channel side; x is its left
# edge. A straight resistor (nx 1) lies across the row.
proc resistor {name gen w l nx x side nets} {
    global p_base n_base gap
    set params [list w $w l $l nx $nx guard 0 wmin $w]
    if {$nx > 1} {
        lappend params snake 1
        set width [expr {$nx * $w + ($nx - 1) * 0.48}]
        set height [expr {$l + 2.68}]
        set ends [list [expr {$x + $w / 2.0}] [expr {$x + $width - $w / 2.0}]]
        set orient [expr {$side eq "p" ? 0 : "v"}]
        set cx [expr {$x + $width / 2.0}]
    } else {
        set width [expr {$l + 4.16}]
        set height $w
        set ends [list [expr {$x + 1.08}] [expr {$x + $width - 1.08}]]
        set orient 90
        set cx [expr {$x + $width / 2.0}]
    }
    if {$side eq "p"} {
        set cy [expr {$p_base + $height / 2.0}]
        set end_y [expr {$nx > 1 ? $p_base + 1.08 : $cy}]
    } else {
        set cy [expr {$n_base - $height / 2.0}]
        set end_y [expr {$nx > 1 ? $n_base - 1.08 : $cy}]
    }
    generate $gen $name $params $cx $cy $orient
    # A snake's end contacts stop at li: li is painted exactly over each, so
    # that the parent's li is no sliver partly over the device cell's contact.
    # A straight resistor has its own metal1.
    foreach end $ends net $nets {
        if {$nx > 1} {
            rect li [expr {$end - $w / 2.0}] [expr {$end_y - 1.08}] [expr {$end + $w / 2.0}] [expr {$end_y + 1.08}]
            via mcon $end $end_y
        }
        connect $side $end $end_y $net
    }
    if {$side eq "p"} {
        extent $x $p_base [expr {$x + $width}] [expr {$p_base + $height}]
    } else {
        n_extent $x [expr {$n_base - $height}] [expr {$x + $width}] $n_base
    }
    return [expr {$x + $width + $gap}]
}

# resistor units of one size in a row from x, each a name and its two end
# nets; returns the x after the last unit and its gap
proc unit_row {gen w l nx x side units} {
    foreach {name nets} $units {
        set x [resistor $name $gen $w $l $nx $x $side $nets]
    }
    return $x
}

# MIM capacitor with its lower left corner at x y; the top plate is reached
# in metal4 and the bottom plate in metal3, both at the named tracks.
proc mim {name size x y top bottom} {
    global track_y
    set half [expr {$size / 2.0}]
    set cx [expr {$x + $half + 0.93}]
    set cy [expr {$y + $half + 0.2}]
    generate sky130_fd_pr__cap_mim_m3_1 $name [list w $size l $size] $cx $cy
    set top_x [expr {$cx - 0.73}]
    set bottom_x [expr {$cx - $half - 0.5}]
    foreach {net column layer} [list $top $top_x m4 $bottom $bottom_x m3] {
        set ty $track_y($net)
        vwire $layer $column $cy $ty 0.5
        if {$layer eq "m4"} {
            via via3 $column $ty
            rect m3 [expr {$column - 0.3}] [expr {$ty - 0.3}] [expr {$column + 0.3}] [expr {$ty + 0.3}]
        }
        via via2 $column $ty
        span $net $column
    }
    extent $x $y [expr {$x + $size + 1.86}] [expr {$y + $size + 0.4}]
}

# -----------------------------------------------------------------------------
# Interleaved rows
# -----------------------------------------------------------------------------

# Stripes of one multi-finger device whose fingers pair up about shared
# drains: a dummy finger at each end, then two fingers on each drain of order
# in turn, each looked up in the dict drains if one is given. Sources are
# common.
proc pair_stripes {source order {drains ""}} {
    set nets [list $source $source]
    foreach drain $order {
        if {$drains ne ""} {set drain [dict get $drains $drain]}
        lappend nets $drain $source
    }
    lappend nets $source
    return $nets
}

# Gates of an interleaved pair: letter A on a metal2 line over the pads,
# letter B one pitch further out, each line dropped or risen to its track
# beside the row. A row of one device has only A. Each dummy gate goes to
# its own source and drain net, so that LVS drops the dummy as shorted:
# along metal1 to the tap strip at dummy_y, or to the track of dummy_net.
# With dummy_y "later" the dummy gates are listed in late_dummies for the
# caller, whose tap strip is not placed yet.
proc pair_gates {name side x l order gate_a gate_b dummy_net {dummy_y ""}} {
    global gate_pad late_dummies
    set step [expr {$l + 0.29}]
    set nf [expr {2 * [llength $order] + 2}]
    set pad_y $gate_pad($name)
    set out [expr {$side eq "p" ? 0.8 : -0.8}]
    set b_y [expr {$pad_y + $out}]
    set finger 1
    set a_first -1; set b_last -1
    foreach letter $order {
        foreach k [list $finger [expr {$finger + 1}]] {
            set gx [expr {$x + ($k + 0.5) * $step}]
            if {$letter eq "A"} {
                via via1 $gx $pad_y
                if {$a_first < 0} {set a_first $gx}
            } else {
                vwire m1 $gx $pad_y $b_y
                via via1 $gx $b_y
                set b_last $gx
            }
        }
        incr finger 2
    }
    foreach k [list 0 [expr {$nf - 1}]] {
        set gx [expr {$x + ($k + 0.5) * $step}]
        if {$dummy_y eq "later"} {
            lappend late_dummies $gx $pad_y
        } elseif {$dummy_y ne ""} {
            vwire m1 $gx $pad_y $dummy_y
        } else {
            connect $side $gx $pad_y $dummy_net
        }
    }
    set a_riser [expr {$x + $nf * $step + 0.8}]
    hwire m2 $pad_y [expr {$a_first - 0.15}] [expr {$a_riser + 0.15}]
    via via1 $a_riser $pad_y
    connect $side $a_riser $pad_y $gate_a
    if {$b_last >= 0} {
        set b_riser [expr {$x - 0.8}]
        hwire m2 $b_y [expr {$b_riser - 0.15}] [expr {$b_last + 0.15}]
        via via1 $b_riser $b_y
        connect $side $b_riser $b_y $gate_b
    }
}

# -----------------------------------------------------------------------------
# Wells and taps
# -----------------------------------------------------------------------------

# n-well with tap strips along its top and bottom, tied to its net at the left
# edge. The bottom strip keeps every p-diffusion within 15 um of a tap (LU.3).
proc well {net x1 x2 top} {
    global p_base
    set tap_y [expr {$top + 0.8}]
    rect nwell [expr {$x1 - 1.0}] [expr {$p_base - 1.0}] [expr {$x2 + 1.0}] [expr {$tap_y + 0.7}]
    set low_y [expr {$p_base - 0.7}]
    rect nwell [expr {$x1 - 1.0}] [expr {$low_y - 0.6}] [expr {$x2 + 1.0}] $p_base
    strip mvnsd mvnsc [expr {$x1 - 0.4}] [expr {$x2 + 0.4}] $tap_y
    strip mvnsd mvnsc [expr {$x1 - 0.4}] [expr {$x2 + 0.4}] $low_y li
    via mcon $x1 $low_y
    drop $x1 [expr {$tap_y + 0.15}] $net
    extent [expr {$x1 - 1.0}] [expr {$low_y - 0.6}] [expr {$x2 + 1.0}] [expr {$tap_y + 0.7}]
    return $tap_y
}

# tap strip, up to metal1 unless told to stop at li
proc strip {diff contact x1 x2 y {top m1}} {
    rect $diff [expr {$x1 - 0.1}] [expr {$y - 0.25}] [expr {$x2 + 0.1}] [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    if {$top eq "m1"} {
        rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
        rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# -----------------------------------------------------------------------------
# Channel, substrate ring and ports
# -----------------------------------------------------------------------------

proc draw_tracks {} {
    global track_list track_y track_w span_min span_max shared_rows

    # nets sharing a row kept 1 um apart
    foreach {row nets} $shared_rows {
        set intervals {}
        foreach net $nets {
            lappend intervals [list $span_min($net) $span_max($net) $net]
        }
        set intervals [lsort -real -index 0 $intervals]
        for {set k 1} {$k < [llength $intervals]} {incr k} {
            lassign [lindex $intervals [expr {$k - 1}]] - left_end left_net
            lassign [lindex $intervals $k] right_start - right_net
            if {$right_start - $left_end < 1.0} {
                error "$left_net and $right_net meet on the $row row"
            }
        }
    }

    foreach net $track_list {
        if {[info exists span_min($net)]} {
            hwire m2 $track_y($net) [expr {$span_min($net) - 0.2}] [expr {$span_max($net) + 0.2}] $track_w
        }
    }
}

# p-tap ring 2 um outside every extent, and a tap strip at tap_y under the
# NMOS row from tap_x1 to tap_x2, both tied to the vss track
proc ring {tap_x1 tap_x2 tap_y} {
    global extents track_y span_min
    set xmin 1e9; set ymin 1e9; set xmax -1e9; set ymax -1e9
    foreach e $extents {
        lassign $e x1 y1 x2 y2
        set xmin [expr {min($xmin, $x1)}]; set ymin [expr {min($ymin, $y1)}]
        set xmax [expr {max($xmax, $x2)}]; set ymax [expr {max($ymax, $y2)}]
    }
    set ring_x1 [expr {$xmin - 2.0}]
    set ring_x2 [expr {$xmax + 2.0}]
    set ring_y1 [expr {$ymin - 2.0}]
    set ring_y2 [expr {$ymax + 2.0}]
    strip mvpsd mvpsc $ring_x1 $ring_x2 $ring_y1
    strip mvpsd mvpsc $ring_x1 $ring_x2 $ring_y2
    foreach ring_x [list $ring_x1 $ring_x2] {
        set rx1 [expr {$ring_x - 0.25}]; set rx2 [expr {$ring_x + 0.25}]
        rect mvpsd $rx1 [expr {$ring_y1 - 0.35}] $rx2 [expr {$ring_y2 + 0.35}]
        rect mvpsc [expr {$ring_x - 0.085}] [expr {$ring_y1 + 0.5}] [expr {$ring_x + 0.085}] [expr {$ring_y2 - 0.5}]
        rect li [expr {$ring_x - 0.165}] [expr {$ring_y1 - 0.165}] [expr {$ring_x + 0.165}] [expr {$ring_y2 + 0.165}]
        rect mcon [expr {$ring_x - 0.085}] [expr {$ring_y1 + 0.5}] [expr {$ring_x + 0.085}] [expr {$ring_y2 - 0.5}]
        rect m1 [expr {$ring_x - 0.15}] [expr {$ring_y1 - 0.15}] [expr {$ring_x + 0.15}] [expr {$ring_y2 + 0.15}]
    }
    strip mvpsd mvpsc $tap_x1 $tap_x2 $tap_y
    hwire m2 $track_y(vss) $ring_x1 $span_min(vss)
    via via1 $ring_x1 $track_y(vss)
    vwire m1 $tap_x1 $tap_y $track_y(vss)
    via via1 $tap_x1 $track_y(vss)
}

# a port on each named track at its left (min) or right (max) end, numbered
# in the order given
proc ports {list} {
    global track_y span_min span_max
    set index 1
    foreach {net end} $list {
        if {$end eq "min"} {set px $span_min($net)} else {set px $span_max($net)}
        set py $track_y($net)
        box ${px}um [expr {$py - 0.1}]um ${px}um [expr {$py + 0.1}]um
        label $net c metal2
        port make $index
        incr index
    }
}

# Written straight from the generated cells, the GDS lacks the resistor
# implant layers (rpm, urpm), so every cell is read back from disk first.
proc write_cell {name} {
    select top cell
    drc on
    drc style drc(full)
    drc check
    drc catchup
    drc count total
    writeall force
    foreach cell [cellname list allcells] {catch {flush $cell -dereference}}
    load $name
    gds write $name.gds
}
