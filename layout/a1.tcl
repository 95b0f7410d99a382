# =============================================================================
# a1.tcl: layout of the headstage A1 and its feedback network
# =============================================================================

if {[catch {

cellname rename (UNNAMED) a1
snap internal
drc off

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

# PMOS devices stand above a channel of metal2 tracks, one per net, and NMOS
# devices hang below it. PMOS terminals drop to the tracks in metal1 and NMOS
# terminals rise in metal3, so the two sides never meet on one layer.
set pitch      0.8
set track_w    0.4
set gap        2.0
set p_base     2.0

set tracks {
    vdd ib range range_bar switch_gate switch_well pip branch_500k fb vc
    tail steer tail_n top_bias top_bias_source top_source_l top_source_r
    top_l top_r cascode_p ab_p ab_p_mid left_p gate_p miller_p o1 miller_n
    gate_n left_n fold_l fold_r sink_source_l sink_source_r cascode_n ab_n
    ab_n_mid bias_n vss
}
set index 0
foreach net $tracks {
    set track_y($net) [expr {-$index * $pitch}]
    incr index
}
set n_stack [expr {-($index - 1) * $pitch - 1.0}]
set n_base  [expr {$n_stack - 0.6}]

set extents  {}
set n_bottom $n_base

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

# NMOS side: metal1 up to the stack row, metal3 on to the track
proc rise {x y net} {
    global track_y n_stack
    set ty $track_y($net)
    vwire m1 $x $y [expr {$n_stack + 0.13}]
    via via1 $x $n_stack
    via via2 $x $n_stack
    vwire m3 $x $n_stack $ty
    via via2 $x $ty
    span $net $x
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

# MOS with stripe 0 at x, P on p_base with its gates contacted on top, N from
# n_base with its gates contacted below. An empty gate net leaves the gates to
# the caller. The generator centres a device on its bounding box, which with
# gate contacts on one side moves the channel by 0.18 (P) or 0.155 (N) um.
proc mos {name side w l nf x nets gate} {
    global p_base n_base gap gate_pad
    set step [expr {$l + 0.29}]
    set cx [expr {$x + $nf * $step / 2.0}]
    if {$side eq "p"} {
        set gen sky130_fd_pr__pfet_g5v0d10v5
        set cy [expr {$p_base + $w / 2.0 + 0.18}]
        set pad_y [expr {$p_base + $w + 0.32}]
        set contacts {topc 1 botc 0}
        set edge $p_base
    } else {
        set gen sky130_fd_pr__nfet_g5v0d10v5
        set cy [expr {$n_base - $w / 2.0 - 0.155}]
        set pad_y [expr {$n_base - $w - 0.275}]
        set contacts {topc 0 botc 1}
        set edge $n_base
    }
    generate $gen $name [concat [list w $w l $l nf $nf guard 0] $contacts] $cx $cy
    set j 0
    foreach net $nets {
        connect $side [expr {$x + $j * $step}] $edge $net
        incr j
    }
    set gate_pad($name) $pad_y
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
# PMOS row: output, class-AB and folding devices, then the bias mirrors
# -----------------------------------------------------------------------------

set miller_x 1.0
set x 25.0
set well_start $x
set x [expr {$x + 1.6}]
set x [mos XM_out_p     p 10 0.5 4 $x {o1 vdd o1 vdd o1} gate_p]
set x [mos XM_float_p_r p 8  1   1 $x {gate_n gate_p} ab_p]
set x [mos XM_float_p_l p 12 1   2 $x {left_n left_p left_n} ab_p]

# cascodes and top sources as ABBA quads
foreach {name drain source} {
    XM_cascode_l_a left_p top_l XM_cascode_r_a gate_p top_r
    XM_cascode_r_b gate_p top_r XM_cascode_l_b left_p top_l
} {
    set x [mos $name p 10 2 2 $x [list $drain $source $drain] cascode_p]
}
foreach {name drain source} {
    XM_top_l_a top_l top_source_l XM_top_r_a top_r top_source_r
    XM_top_r_b top_r top_source_r XM_top_l_b top_l top_source_l
} {
    set x [mos $name p 10 4 2 $x [list $drain $source $drain] top_bias]
}
set x [mos XM_top_bias_diode p 10 4 1 $x {top_bias top_bias_source} top_bias]
set well_end [expr {$x - $gap}]
well vdd $well_start $well_end [expr {$p_base + 12 + 0.32}]

# degeneration resistors outside the well
set x [expr {$x + 3.0}]
set x [resistor XR_top_l sky130_fd_pr__res_high_po_2p85 2 10.965 6 $x p {top_source_l vdd}]
set x [resistor XR_top_r sky130_fd_pr__res_high_po_2p85 2 10.965 6 $x p {top_source_r vdd}]
set x [resistor XR_top_bias sky130_fd_pr__res_high_po_0p69 0.5 9.65 6 $x p {top_bias_source vdd}]
set x [expr {$x + 3.0}]

set well_start $x
set x [expr {$x + 1.6}]
set x [mos XM_ab_p_lower      p 4  1   1 $x {ab_p ab_p_mid} ab_p]
set x [mos XM_ab_p_upper      p 5  0.5 1 $x {ab_p_mid vdd} ab_p_mid]
set x [mos XM_cascode_p_diode p 2  6   1 $x {cascode_p vdd} cascode_p]
set x [mos XM_reference       p 10 1   1 $x {ib vdd} ib]
set x [mos XM_bias_n          p 10 1   1 $x {bias_n vdd} ib]
set x [mos XM_cascode_n       p 10 1   1 $x {cascode_n vdd} ib]
set x [mos XM_ab_n            p 10 1   1 $x {ab_n vdd} ib]
set x [mos XM_tail            p 10 1   6 $x {tail vdd tail vdd tail vdd tail} ib]
set x [mos XM_range_p         p 2  0.5 1 $x {range_bar vdd} range]
set x [mos XM_switch_drive_p  p 2  0.5 1 $x {switch_gate vdd} range_bar]
set well_end [expr {$x - $gap}]
well vdd $well_start $well_end [expr {$p_base + 10 + 0.32}]

# -----------------------------------------------------------------------------
# Input pair: one common-centroid row with a dummy at each end
# -----------------------------------------------------------------------------

set x [expr {$x + 4.0}]
set well_start $x
set x [expr {$x + 1.6}]
set x [mos XM_steer p 10 1 2 $x {steer tail steer} ib]

# drain stripes A B B A A B B A, two fingers each (A = XM_in_n on pip)
set pair_x $x
set pair_nets {tail tail fold_l tail fold_r tail fold_r tail fold_l tail
               fold_l tail fold_r tail fold_r tail fold_l tail tail}
set x [mos XM_in p 18 2 18 $x $pair_nets ""]
set well_end [expr {$x - $gap}]
set pad_y $gate_pad(XM_in)
set vc_y [expr {$pad_y + 0.8}]
set tap_y [well tail $well_start $well_end [expr {$vc_y + 0.2}]]

set step [expr {2 + 0.29}]
set pip_fingers {1 2 7 8 9 10 15 16}
set vc_fingers  {3 4 5 6 11 12 13 14}
foreach k $pip_fingers {
    via via1 [expr {$pair_x + ($k + 0.5) * $step}] $pad_y
}
foreach k $vc_fingers {
    set gx [expr {$pair_x + ($k + 0.5) * $step}]
    vwire m1 $gx $pad_y $vc_y
    via via1 $gx $vc_y
}
foreach k {0 17} {
    vwire m1 [expr {$pair_x + ($k + 0.5) * $step}] $pad_y $tap_y
}
set pip_riser [expr {$pair_x + 18 * $step + 0.8}]
set vc_riser  [expr {$pair_x - 0.8}]
hwire m2 $pad_y [expr {$pair_x + 1.5 * $step}] [expr {$pip_riser + 0.15}]
hwire m2 $vc_y [expr {$vc_riser - 0.15}] [expr {$pair_x + 14.5 * $step}]
via via1 $pip_riser $pad_y
via via1 $vc_riser $vc_y
drop $pip_riser $pad_y pip
drop $vc_riser $vc_y vc

# -----------------------------------------------------------------------------
# Range switch next to pip, both halves in one well on switch_well
# -----------------------------------------------------------------------------

set x [expr {$x + 4.0}]
set well_start $x
set x [expr {$x + 1.6}]
set x [mos XM_switch p 14 0.5 8 $x {switch_well pip switch_well branch_500k
    switch_well pip switch_well branch_500k switch_well} switch_gate]
set well_end [expr {$x - $gap}]
well switch_well $well_start $well_end [expr {$p_base + 14 + 0.32}]
set p_end $x

# -----------------------------------------------------------------------------
# NMOS row
# -----------------------------------------------------------------------------

set x 25.0
set x [resistor XR_zero_p sky130_fd_pr__res_high_po_0p35 0.35 5 1 $x n {miller_p gate_p}]
set x [resistor XR_zero_n sky130_fd_pr__res_high_po_0p35 0.35 5 1 $x n {miller_n gate_n}]
set x [mos XM_out_n     n 10 1 1 $x {o1 vss} gate_n]
set x [mos XM_float_n_r n 4  1 1 $x {gate_p gate_n} ab_n]
set x [mos XM_float_n_l n 4  1 1 $x {left_p left_n} ab_n]
foreach {name drain source} {
    XM_cascode_n_l_a left_n fold_l XM_cascode_n_r_a gate_n fold_r
    XM_cascode_n_r_b gate_n fold_r XM_cascode_n_l_b left_n fold_l
} {
    set x [mos $name n 10 2 1 $x [list $drain $source] cascode_n]
}
foreach {name drain source} {
    XM_sink_l_a fold_l sink_source_l XM_sink_r_a fold_r sink_source_r
    XM_sink_r_b fold_r sink_source_r XM_sink_l_b fold_l sink_source_l
} {
    set x [mos $name n 12 6 2 $x [list $drain $source $drain] left_n]
}
set x [resistor XR_sink_l sky130_fd_pr__res_high_po_2p85 2 10.965 6 $x n {sink_source_l vss}]
set x [resistor XR_sink_r sky130_fd_pr__res_high_po_2p85 2 10.965 6 $x n {sink_source_r vss}]
set x [expr {$x + 1.0}]
set x [mos XM_bias_n_diode    n 5    2   1 $x {bias_n vss} bias_n]
set x [mos XM_cascode_p       n 5    2   1 $x {cascode_p vss} bias_n]
set x [mos XM_ab_p            n 5    2   1 $x {ab_p vss} bias_n]
set x [mos XM_top_bias        n 5    2   1 $x {top_bias vss} bias_n]
set x [mos XM_cascode_n_diode n 1    10  1 $x {cascode_n vss} cascode_n]
set x [mos XM_ab_n_upper      n 2    1   1 $x {ab_n ab_n_mid} ab_n]
set x [mos XM_ab_n_lower      n 1.25 1   1 $x {ab_n_mid vss} ab_n_mid]
set x [mos XM_steer_diode     n 10   1   1 $x {steer vss} steer]
set x [mos XM_tail_n          n 10   1   1 $x {tail_n vss} steer]
set x [mos XM_range_n         n 1    0.5 1 $x {range_bar vss} range]
set x [mos XM_switch_drive_n  n 1    0.5 1 $x {switch_gate vss} range_bar]
set x [mos XM_aux_p           n 10   1   2 $x {top_r tail_n top_r} vc]
set x [mos XM_aux_n           n 10   1   2 $x {top_l tail_n top_l} pip]
set n_end $x
set n_tap_y [expr {$n_bottom - 0.8}]

# -----------------------------------------------------------------------------
# Feedback network: Rf with r1 on pip, the 500 kOhm branch, Cf and Clo
# -----------------------------------------------------------------------------

# pip on Rf's left end, which extraction gives as r1
set x [resistor XR_f sky130_fd_pr__res_xhigh_po_0p35 0.35 21.04 32 [expr {$p_end + 1.0}] p {pip fb}]
set x [expr {$n_end + 1.0}]
mim XC_f 9.85 $x [expr {$n_base - 10.25}] pip fb
set x [expr {$x + 14.0}]
set x [resistor XR_500k sky130_fd_pr__res_high_po_0p35 0.35 17.307 32 $x n {branch_500k fb}]
mim XC_500k 19.85 $x [expr {$n_base - 20.25}] branch_500k fb

# Miller capacitors left of the rows
mim XC_miller_p 17 $miller_x [expr {$p_base}] miller_p o1
mim XC_miller_n 17 $miller_x [expr {$n_base - 17.4}] miller_n o1

# -----------------------------------------------------------------------------
# Channel tracks
# -----------------------------------------------------------------------------

foreach net $tracks {
    if {[info exists span_min($net)]} {
        hwire m2 $track_y($net) [expr {$span_min($net) - 0.2}] [expr {$span_max($net) + 0.2}] $track_w
    }
}

# -----------------------------------------------------------------------------
# Substrate ring and NMOS tap strip
# -----------------------------------------------------------------------------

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
strip mvpsd mvpsc 22.0 [expr {$n_end - 1.0}] $n_tap_y
hwire m2 $track_y(vss) $ring_x1 $span_min(vss)
via via1 $ring_x1 $track_y(vss)
vwire m1 22.0 $n_tap_y $track_y(vss)
via via1 22.0 $track_y(vss)

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set index 1
foreach {net end} {vdd min vss min ib min vc max pip max o1 min fb max range min} {
    if {$end eq "min"} {set px $span_min($net)} else {set px $span_max($net)}
    set py $track_y($net)
    box ${px}um [expr {$py - 0.1}]um ${px}um [expr {$py + 0.1}]um
    label $net c metal2
    port make $index
    incr index
}

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

select top cell
drc on
drc style drc(full)
drc check
drc catchup
drc count total
writeall force

# Written straight from the generated cells, the GDS lacks the resistor
# implant layers (rpm, urpm), so every cell is read back from disk first.
foreach cell [cellname list allcells] {catch {flush $cell -dereference}}
load a1
gds write a1.gds

} message]} {
    puts stderr "a1.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
