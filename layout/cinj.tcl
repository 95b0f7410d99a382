# =============================================================================
# cinj.tcl: layout of the C-fast injection array and its switches
# =============================================================================

source [file join [file dirname [file normalize [info script]]] channel.tcl]

# An array wire comes down in metal3, which the n-side risers also use, so
# each wire takes a place at least 1 um from any riser that reaches as high.
proc riser_in_way {x net} {
    global risers track_y
    foreach riser $risers {
        lassign $riser rx top riser_net
        if {abs($rx - $x) < 1.0 && $top > $track_y($net) - 0.5} {
            return $riser
        }
    }
    return ""
}

if {[catch {

begin_cell cinj

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

# The small groups' plates lie highest, because their wires come down
# between the centre columns and must clear the risers below them.
tracks {
    pip vdd plate0 plate1 plate2 plate3 plate4 vc plate5 plate6 vn ons offs
    b6 b5 b4 b3 b2 b1 b0 vss
}

# ons and offs are rows shared by the bits, whose columns never overlap
share_rows {
    ons  {on0 on1 on2 on3 on4 on5 on6}
    offs {off0 off1 off2 off3 off4 off5 off6}
}

# -----------------------------------------------------------------------------
# Switches and drivers: one column per bit, PMOS above in one vdd well
# -----------------------------------------------------------------------------

# switch width per finger and fingers, from the schematic's W and nf
set switch_w  {1 1.25 2.5 5 10 10 10}
set switch_nf {1 1    1   1 1  2  4}

set block_x 2.0
set x [expr {$block_x + 1.6}]
foreach bit {0 1 2 3 4 5 6} w $switch_w nf $switch_nf {
    set plate plate$bit
    set on  on$bit
    set off off$bit
    set vn_nets [list $plate]
    set vc_nets [list $plate]
    for {set k 0} {$k < $nf} {incr k} {
        lappend vn_nets [expr {$k % 2 ? $plate : "vn"}]
        lappend vc_nets [expr {$k % 2 ? $plate : "vc"}]
    }

    set xp $x
    set xp [mos XMPn$bit p $w 0.5 $nf $xp $vn_nets $off]
    set xp [mos XMPc$bit p $w 0.5 $nf $xp $vc_nets $on]
    set xp [mos XMinv${bit}p p 2 0.5 1 $xp [list $off vdd] b$bit]
    set xp [mos XMbuf${bit}p p 2 0.5 1 $xp [list $on vdd] $off]

    set xn $x
    set xn [mos XMNn$bit n $w 0.9 $nf $xn $vn_nets $on native]
    set xn [mos XMNc$bit n $w 0.9 $nf $xn $vc_nets $off native]
    set xn [mos XMinv${bit}n n 1 0.5 1 $xn [list $off vss] b$bit]
    set xn [mos XMbuf${bit}n n 1 0.5 1 $xn [list $on vss] $off]

    set x [expr {max($xp, $xn)}]
}
set block_end [expr {$x - $gap}]
set well_top [well vdd $block_x $block_end [expr {$p_base + 10 + 0.32}]]
set n_tap_y [expr {$n_bottom - 0.8}]

# -----------------------------------------------------------------------------
# Array: 8 columns of 16 units, groups mirrored through the centre
# -----------------------------------------------------------------------------

# Whole columns hold the three largest groups. The two centre columns hold
# the rest, each unit mirrored through the array's centre by one of the same
# group (the LSB by the dummy). Rows run upward.
set columns 8
set rows    16
set column_net {plate6 plate5 plate6 mixed mixed plate6 plate5 plate6}
set mixed(3) [concat [lrepeat 8 plate4] [lrepeat 4 plate3] {plate2 plate2 plate1 plate0}]
set mixed(4) [concat {vc plate1 plate2 plate2} [lrepeat 4 plate3] [lrepeat 8 plate4]]

# the rows whose units reach the channel on wires between the centre
# columns, nearest wire first
set gap_rows(3) {8 12 14 15}
set gap_rows(4) {1 2 4 8}

# the generator's cell of one unit, about its centre
set unit       6.1
set half_w     3.98
set half_h     3.25
set pitch_x    9.2
set pitch_y    7.7
set wire_pitch 0.9

# A unit's capm must stand 1.34 um from metal3 of another net (capm.11),
# which sets the pitch and the wires' distance from the right column.
set left_clear  0.8
set right_clear 1.5
set centre_gap [expr {2 * $half_w + $left_clear + $right_clear + 0.4 \
    + ([llength $gap_rows(3)] + [llength $gap_rows(4)] - 2) * $wire_pitch + 0.5}]

proc column_centre {c} {
    global column_x0 pitch_x centre_gap
    return [expr {$column_x0 + $c * $pitch_x + ($c > 3 ? $centre_gap - $pitch_x : 0)}]
}

proc gap_wire_x {c k} {
    global half_w wire_pitch left_clear right_clear
    if {$c == 3} {
        return [expr {[column_centre 3] + $half_w + $left_clear + $k * $wire_pitch}]
    }
    return [expr {[column_centre 4] - $half_w - $right_clear - $k * $wire_pitch}]
}

proc unit_net {c r} {
    global column_net mixed
    set net [lindex $column_net $c]
    if {$net eq "mixed"} {set net [lindex $mixed($c) $r]}
    return $net
}

# a clear place under column c for its lowest unit, or nothing
proc base_wire_x {c} {
    for {set offset -3.0} {$offset <= 3.0} {set offset [expr {$offset + 0.25}]} {
        set wx [expr {[column_centre $c] + $offset}]
        if {[riser_in_way $wx [unit_net $c 0]] eq ""} {return $wx}
    }
    return ""
}

proc array_clear {} {
    global columns gap_rows
    foreach c {3 4} {
        set k 0
        foreach r $gap_rows($c) {
            if {[riser_in_way [gap_wire_x $c $k] [unit_net $c $r]] ne ""} {return 0}
            incr k
        }
    }
    for {set c 0} {$c < $columns} {incr c} {
        if {[base_wire_x $c] eq ""} {return 0}
    }
    return 1
}

# The wires have fixed places in the array, so the array moves right from
# the block's left edge until none of them meets a riser.
set bus_y [expr {$well_top + 2.0}]
set row_y0 [expr {$bus_y + 0.4 + 0.5 + $half_h}]
for {set shift 0.0} {$shift <= 40.0} {set shift [expr {$shift + 0.25}]} {
    set column_x0 [expr {$block_x + $half_w + 1.0 + $shift}]
    if {[set clear [array_clear]]} break
}
if {!$clear} {error "no place of the array clears the risers"}

for {set c 0} {$c < $columns} {incr c} {
    set cx [column_centre $c]
    for {set r 0} {$r < $rows} {incr r} {
        set cy [expr {$row_y0 + $r * $pitch_y}]
        generate sky130_fd_pr__cap_mim_m3_1 XC_${c}_$r [list w $unit l $unit] $cx $cy
    }
}
set array_x1 [expr {[column_centre 0] - $half_w}]
set array_x2 [expr {[column_centre [expr {$columns - 1}]] + $half_w}]
set array_top [expr {$row_y0 + ($rows - 1) * $pitch_y + $half_h}]

# top plates: every pad joined down its column and onto the bus
for {set c 0} {$c < $columns} {incr c} {
    set cx [column_centre $c]
    rect m4 [expr {$cx - 3.585}] [expr {$bus_y - 0.4}] [expr {$cx + 2.125}] \
        [expr {$row_y0 + ($rows - 1) * $pitch_y - 2.855}]
}
set pip_x [expr {$array_x1 - 1.5}]
rect m4 [expr {$pip_x - 0.25}] [expr {$bus_y - 0.4}] $array_x2 [expr {$bus_y + 0.4}]

# bottom plates of one group joined up the column
for {set c 0} {$c < $columns} {incr c} {
    set cx [column_centre $c]
    for {set r 0} {$r < $rows - 1} {incr r} {
        if {[unit_net $c $r] eq [unit_net $c [expr {$r + 1}]]} {
            set cy [expr {$row_y0 + $r * $pitch_y}]
            rect m3 [expr {$cx - $half_w}] [expr {$cy + $half_h}] \
                [expr {$cx + $half_w}] [expr {$cy + $pitch_y - $half_h}]
        }
    }
}

# -----------------------------------------------------------------------------
# Array wiring into the channel
# -----------------------------------------------------------------------------

proc array_wire {x top net} {
    global track_y
    set riser [riser_in_way $x $net]
    if {$riser ne ""} {
        error "the array wire of $net at $x meets the riser [lindex $riser 2] at [lindex $riser 0]"
    }
    vwire m3 $x $top $track_y($net) 0.5
    via via2 $x $track_y($net)
    span $net $x
}

# each column's lowest unit straight down
for {set c 0} {$c < $columns} {incr c} {
    array_wire [base_wire_x $c] [expr {$row_y0 - $half_h + 0.3}] [unit_net $c 0]
}

# the centre columns' other groups on wires between them, each wire nearer
# its column than any wire that passes its unit's row
foreach c {3 4} side {1 -1} {
    set k 0
    foreach r $gap_rows($c) {
        set wx [gap_wire_x $c $k]
        set cy [expr {$row_y0 + $r * $pitch_y}]
        set edge [expr {[column_centre $c] + $side * ($half_w - 0.2)}]
        hwire m3 $cy [expr {min($edge, $wx - 0.25)}] [expr {max($edge, $wx + 0.25)}] 0.4
        array_wire $wx [expr {$cy + 0.2}] [unit_net $c $r]
        incr k
    }
}

# pip from the bus, left of the array
vwire m4 $pip_x $bus_y $track_y(pip) 0.5
via via3 $pip_x $track_y(pip)
rect m3 [expr {$pip_x - 0.3}] [expr {$track_y(pip) - 0.3}] [expr {$pip_x + 0.3}] [expr {$track_y(pip) + 0.3}]
via via2 $pip_x $track_y(pip)
span pip $pip_x

extent [expr {$pip_x - 0.5}] [expr {$bus_y - 0.4}] $array_x2 $array_top

# -----------------------------------------------------------------------------
# Channel, ring and ports
# -----------------------------------------------------------------------------

# ports at the cell's edges: supplies and analog pins left, bits right
set right_end [expr {max($block_end, $array_x2)}]
foreach net {vdd vn vc} {span $net $pip_x}
foreach bit {0 1 2 3 4 5 6} {span b$bit $right_end}

draw_tracks
ring [expr {$block_x - 1.0}] $block_end $n_tap_y
ports {vdd min vss min pip min vn min vc min b0 max b1 max b2 max b3 max b4 max b5 max b6 max}
write_cell cinj

} message]} {
    puts stderr "cinj.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
