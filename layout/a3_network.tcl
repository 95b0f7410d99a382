# =============================================================================
# a3_network.tcl: layout of A3's input resistors and lag bank
# =============================================================================

source [file join [file dirname [file normalize [info script]]] channel.tcl]

# -----------------------------------------------------------------------------
# Wires checked against each other
# -----------------------------------------------------------------------------

# The array's buses, the quarter unit's wires and the n-side risers all reach
# the channel in metal3 to metal5, where the drawing itself gives no error on
# a short. Each is claimed here, and a claim that comes closer than the
# layer's spacing to another net's claim stops the script.
set claims {}
set spacing(m3) 0.3
set spacing(m4) 0.3
set spacing(m5) 1.6

proc clash {layer x1 y1 x2 y2 net} {
    global claims spacing
    set space $spacing($layer)
    foreach claimed $claims {
        lassign $claimed claimed_layer cx1 cy1 cx2 cy2 claimed_net
        if {$claimed_layer ne $layer || $claimed_net eq $net} continue
        if {$x1 < $cx2 + $space && $cx1 < $x2 + $space && $y1 < $cy2 + $space && $cy1 < $y2 + $space} {
            return $claimed_net
        }
    }
    return ""
}

proc claim {layer x1 y1 x2 y2 net} {
    global claims
    set other [clash $layer $x1 $y1 $x2 $y2 $net]
    if {$other ne ""} {
        error "$layer of $net at $x1 $y1 $x2 $y2 meets $other"
    }
    lappend claims [list $layer $x1 $y1 $x2 $y2 $net]
}

# A metal5 bus ends on its track through via4, via3 and via2 stacked.
proc land {x top net} {
    global track_y
    set ty $track_y($net)
    claim m5 [expr {$x - 0.8}] [expr {$ty - 0.71}] [expr {$x + 0.8}] $top $net
    claim m4 [expr {$x - 0.59}] [expr {$ty - 0.59}] [expr {$x + 0.59}] [expr {$ty + 0.59}] $net
    claim m3 [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$ty + 0.3}] $net
    rect m5 [expr {$x - 0.8}] [expr {$ty - 0.71}] [expr {$x + 0.8}] $top
    box [expr {$x - 0.59}]um [expr {$ty - 0.59}]um [expr {$x + 0.59}]um [expr {$ty + 0.59}]um
    sky130::via4_draw
    via via3 $x $ty
    rect m3 [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$ty + 0.3}]
    via via2 $x $ty
    span $net $x
}

if {[catch {

begin_cell a3_network

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

# The nets that the array reaches lie highest, each plate's track between
# two driven lines. A plate that is out follows fb through its capacitor,
# and its coupling into a plate that is in would add to the lag of some
# codes and not others.
tracks {
    fb sum vref clq lswq_b clh lswh_b cl1 lsw1_b cl2 lsw2_b cl4 lsw4_b cl8
    lsw8_b cl16 lsw16_b cl32 lsw32_b cl20 lsw20_b ras rfs rbs mids vclamp
    frac fsw fon_b vss
}

# ras, rfs, rbs and mids are rows shared by nets that never overlap in x
share_rows {
    ras  {ra1 ra2 ra3 ra4 ra5 ra6 ra7}
    rfs  {rf1 rf2 rf3 rf4 rf5 rf6 rf7}
    rbs  {rb1 rb2 rb3 rb4}
    mids {fmid sqmid shmid s1mid s2mid s4mid s8mid s16mid s32mid s20mid}
}

# -----------------------------------------------------------------------------
# Resistors: R3a, R3f and R3b interleaved in one row, a dummy at each end
# -----------------------------------------------------------------------------

# Each unit is a 50 kOhm snake of four 38.27 um segments, which extracts as
# l = 152.72 um against the schematic's 152.7 um. A length off the 0.01 um
# grid extracted 0.47 um longer, so the length is kept on it. Four segments
# keep the row low enough for the array to sit close above it.
# R3a and R3f alternate with their centroids on the centre unit, so that a
# gradient moves both alike and leaves their ratio, the command gain, as
# drawn. R3b is mirrored about the same centre.
set order {a f b a f a f b a f b f a b f a f a b f a}
set chain(a) {vclamp ra1 ra2 ra3 ra4 ra5 ra6 ra7 sum}
set chain(f) {fb rf1 rf2 rf3 rf4 rf5 rf6 rf7 sum}
set chain(b) {frac rb1 rb2 rb3 rb4 fsw}
set unit_gap 1.0

set array_x 4.0
set unit_gen sky130_fd_pr__res_high_po_1p41
set unit_l   38.27
set unit_nx  4
set x [expr {[resistor XR_dummy_l $unit_gen 1 $unit_l $unit_nx $array_x p {vss vss}] - $gap + $unit_gap}]
foreach kind {a f b} {set next($kind) 0}
foreach kind $order {
    set k $next($kind)
    set nets [lrange $chain($kind) $k [expr {$k + 1}]]
    incr next($kind)
    set name XR_3${kind}_$next($kind)
    set x [expr {[resistor $name $unit_gen 1 $unit_l $unit_nx $x p $nets] - $gap + $unit_gap}]
}
set x [expr {[resistor XR_dummy_r $unit_gen 1 $unit_l $unit_nx $x p {vss vss}] - $gap + $unit_gap}]
set resistor_end [expr {$x - $unit_gap}]
set resistor_top [expr {$p_base + $unit_l + 2.68}]

# -----------------------------------------------------------------------------
# Switches: every series pair in one well on its middle node
# -----------------------------------------------------------------------------

# Each pair is one device whose fingers run from the plate's side through the
# shared middle stripes to sum, which extracts as the schematic's two halves.
proc alternate {first second count} {
    set stripes {}
    for {set k 0} {$k < $count} {incr k} {lappend stripes $first $second}
    return $stripes
}

set fraction [concat [alternate fmid fsw 6] fmid [alternate sum fmid 6]]

# gate, middle node, finger width, stripes
set pairs [list \
    fon_b   fmid   10  $fraction \
    lswq_b  sqmid  0.5 {clq sqmid sum} \
    lswh_b  shmid  1   {clh shmid sum} \
    lsw1_b  s1mid  2   {cl1 s1mid sum} \
    lsw2_b  s2mid  4   {cl2 s2mid sum} \
    lsw4_b  s4mid  8   {cl4 s4mid sum} \
    lsw8_b  s8mid  8   {s8mid cl8 s8mid sum s8mid} \
    lsw16_b s16mid 8   [concat [alternate s16mid cl16 2] [alternate s16mid sum 2] s16mid] \
    lsw32_b s32mid 8   [concat [alternate s32mid cl32 4] [alternate s32mid sum 4] s32mid] \
    lsw20_b s20mid 8   [concat [alternate cl20 s20mid 3] [alternate sum s20mid 2] sum]]

set x [expr {$resistor_end + 4.0}]
foreach {gate mid w stripes} $pairs {
    set well_start $x
    set x [expr {$x + 1.6}]
    set x [mos XM_$mid p $w 0.5 [expr {[llength $stripes] - 1}] $x $stripes $gate]
    well $mid $well_start [expr {$x - $gap}] [expr {$p_base + $w + 0.32}]
    set x [expr {$x - $gap + 4.0}]
}
set switch_end [expr {$x - 4.0}]

# -----------------------------------------------------------------------------
# Lag array: 84 places of 27.25 um units, groups mirrored through the centre
# -----------------------------------------------------------------------------

# Rows run upward from the channel. The three largest groups fill whole
# columns mirrored about the centre. The four centre columns hold the rest
# with every unit but the single one (G) mirrored through the centre, and G
# faces the place that holds both half units (H).
# A 32, B the 20 fixed units, C 16, D 8, E 4, F 2, G 1
set layout_rows {
    {A A B C A D D A C B A A}
    {A A B C B E E B C B A A}
    {A A B C B D D C C B A A}
    {A A B C F G H F C B A A}
    {A A B C C D D B C B A A}
    {A A B C B E E B C B A A}
    {A A B C A D D A C B A A}
}
set group_net {A cl32 B cl20 C cl16 D cl8 E cl4 F cl2 G cl1}
set rows    7
set columns 12

# A bus that passed over another group's plates would couple the two
# groups, and a plate that is out follows fb, so the lag of a code would
# depend on which groups are in. The centre columns therefore reach buses
# in widened gaps beside them, each unit through a metal4 jog that passes
# under the other buses. The gap after column 5 serves columns 5 and 6,
# whose places in one row hold one group, or G facing H.
# gap after column: extra width, buses from left to right
set gaps {
    3 13.5 {cl32 cl20 cl16 cl2}
    5 17.5 {cl8 cl1 cl4 clh sum}
    7 13.5 {cl2 cl16 cl20 cl32}
}
# centre column: its gap and the side of the gap it stands on
set jog {4 {3 right} 5 {5 left} 6 {5 right} 7 {7 left}}
set bus_pitch 4.0

set unit_size 27.25
set half_l    13.55
set quarter_l 6.7
set pitch_x   29.5
set pitch_y   29.5

# The generator's cell is centred on its metal3. The top plate's metal4 runs
# from -14.16 to 12.70 um of the centre in x, and to 13.43 um either side of
# it in y (6.58 um for a half unit). The bottom plate's metal4 strip at the
# right edge ends 14.535 um right of the centre and 13.77 um either side.
set plate_x1 -14.16
set plate_x2 12.70
set strip_x2 14.535
set edge_x   14.555

# Halves sit 7.6 um either side of their place's centre, with room between
# them for the lower half's jog.
set half_offset 7.6

set array_x1 $array_x
set row_y0 [expr {$resistor_top + 4.0 + 14.0}]
proc unit_x {c} {
    global array_x1 edge_x pitch_x gaps
    set x [expr {$array_x1 + $edge_x + $c * $pitch_x}]
    foreach {after extra nets} $gaps {
        if {$c > $after} {set x [expr {$x + $extra}]}
    }
    return $x
}
proc unit_y {r} {
    global row_y0 pitch_y
    return [expr {$row_y0 + $r * $pitch_y}]
}

# the places from the bottom row up, each as a list of net and centre y
for {set r 0} {$r < $rows} {incr r} {
    set letters [lindex $layout_rows [expr {$rows - 1 - $r}]]
    for {set c 0} {$c < $columns} {incr c} {
        set letter [lindex $letters $c]
        set y [unit_y $r]
        if {$letter eq "H"} {
            set place($c,$r) [list [list clh [expr {$y - $half_offset}]] \
                                  [list sum [expr {$y + $half_offset}]]]
        } else {
            set place($c,$r) [list [list [dict get $group_net $letter] $y]]
        }
    }
}

# Each group must be mirrored, and must hold its units.
set count {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set letter [lindex $layout_rows $r $c]
        dict incr count $letter
        set mirror [lindex $layout_rows [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
        if {$letter ni {G H} && $mirror ne $letter} {
            error "place $c $r holds $letter and its mirror $mirror"
        }
    }
}
foreach {letter units} {A 32 B 20 C 16 D 8 E 4 F 2 G 1 H 1} {
    if {[dict get $count $letter] != $units} {
        error "group $letter has [dict get $count $letter] places, not $units"
    }
}

# units
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        foreach unit $place($c,$r) {
            lassign $unit net y
            set l [expr {[llength $place($c,$r)] > 1 ? $half_l : $unit_size}]
            generate sky130_fd_pr__cap_mim_m3_1 XC_${c}_${r}_$net [list w $unit_size l $l] [unit_x $c] $y
        }
    }
}
set array_left  [expr {[unit_x 0] - $edge_x}]
set array_right [expr {[unit_x [expr {$columns - 1}]] + $edge_x}]
set array_bottom [expr {[unit_y 0] - $unit_size / 2.0 - 0.2}]
set array_top    [expr {[unit_y [expr {$rows - 1}]] + $unit_size / 2.0 + 0.2}]

# bottom plates: one metal3 sheet on fb under the whole array
rect m3 $array_left $array_bottom $array_right $array_top

# Via4 cannot stand on a plate's own contact, so each plate reaches its bus
# through metal4 above its top edge. A jog to the right passes 0.3 um above
# the unit's bottom plate strip.
foreach {after extra nets} $gaps {
    set gap_left [expr {[unit_x $after] + $strip_x2 + 0.3 + 0.59}]
    set k 0
    foreach net $nets {
        set gap_bus($after,$net) [expr {$gap_left + $k * $bus_pitch}]
        incr k
    }
    if {$gap_left + ($k - 1) * $bus_pitch + 1.3 > [unit_x [expr {$after + 1}]] + $plate_x1} {
        error "the buses of the gap after column $after do not fit"
    }
}

for {set c 0} {$c < $columns} {incr c} {
    set centre [unit_x $c]
    for {set r 0} {$r < $rows} {incr r} {
        foreach unit $place($c,$r) {
            lassign $unit net y
            set reach [expr {[llength $place($c,$r)] > 1 ? 6.58 : 13.43}]
            set plate_top [expr {$y + $reach}]
            if {![dict exists $jog $c]} {
                # whole column: its one bus over its own plates
                set bx [expr {$centre - 0.73}]
                set via1 [expr {$plate_top + 0.27}]
                set via2 [expr {$via1 + 1.18}]
                rect m4 [expr {$bx - 0.59}] [expr {$plate_top - 0.4}] [expr {$bx + 0.59}] $via2
                set key column,$c
            } else {
                lassign [dict get $jog $c] after side
                set bx $gap_bus($after,$net)
                set via1 [expr {$plate_top + ($side eq "left" ? 0.64 : 0.3)}]
                set via2 [expr {$via1 + 1.18}]
                if {$side eq "right"} {
                    set stub [expr {$centre + $plate_x1}]
                    rect m4 $stub [expr {$plate_top - 0.4}] [expr {$stub + 1.18}] $via2
                    rect m4 [expr {$bx - 0.59}] $via1 [expr {$stub + 1.18}] $via2
                } else {
                    set stub [expr {$centre + $plate_x2}]
                    rect m4 [expr {$stub - 1.18}] [expr {$plate_top - 0.4}] $stub $via2
                    rect m4 [expr {$stub - 1.18}] $via1 [expr {$bx + 0.59}] $via2
                }
                set key $after,$net
            }
            box [expr {$bx - 0.59}]um ${via1}um [expr {$bx + 0.59}]um ${via2}um
            sky130::via4_draw
            if {![info exists bus_top($key)] || $bus_top($key) < $via2 + 0.12} {
                set bus_top($key) [expr {$via2 + 0.12}]
            }
            set bus_x($key) $bx
            set bus_net($key) $net
        }
    }
}

# buses down to the channel
foreach key [lsort [array names bus_net]] {
    land $bus_x($key) $bus_top($key) $bus_net($key)
}
foreach {after extra nets} $gaps {
    foreach net $nets {
        if {![info exists bus_net($after,$net)]} {error "no unit reaches the bus of $net after column $after"}
    }
}
extent $array_left $array_bottom $array_right $array_top

# fb from the sheet's left edge
set fb_x [expr {$array_left + 0.75}]
claim m3 [expr {$fb_x - 0.75}] [expr {$track_y(fb) - 0.3}] [expr {$fb_x + 0.75}] $array_bottom fb
rect m3 [expr {$fb_x - 0.75}] [expr {$track_y(fb) - 0.3}] [expr {$fb_x + 0.75}] [expr {$array_bottom + 0.5}]
via via2 [expr {$fb_x - 0.35}] $track_y(fb)
via via2 [expr {$fb_x + 0.35}] $track_y(fb)
span fb [expr {$fb_x - 0.35}]
span fb [expr {$fb_x + 0.35}]

# -----------------------------------------------------------------------------
# Lone units beside the switches
# -----------------------------------------------------------------------------

# A unit of height l centred at x y, its top plate on plate's track and its
# bottom plate on fb's. Both wires move along the plate until they clear the
# buses' landings.
proc lone_unit {name l x y plate} {
    global unit_size edge_x track_y
    generate sky130_fd_pr__cap_mim_m3_1 $name [list w $unit_size l $l] $x $y
    set top_x [expr {$x - 0.73}]
    while {[clash m4 [expr {$top_x - 0.3}] [expr {$track_y($plate) - 0.3}] [expr {$top_x + 0.3}] $y $plate] ne ""
           || [clash m3 [expr {$top_x - 0.3}] [expr {$track_y($plate) - 0.3}] [expr {$top_x + 0.3}] [expr {$track_y($plate) + 0.3}] $plate] ne ""} {
        set top_x [expr {$top_x + 0.25}]
        if {$top_x > $x + 12.0} {error "no place for the top plate wire of $name"}
    }
    set bottom_x [expr {$x - 14.125}]
    while {[clash m3 [expr {$bottom_x - 0.3}] [expr {$track_y(fb) - 0.3}] [expr {$bottom_x + 0.3}] $y fb] ne ""} {
        set bottom_x [expr {$bottom_x + 0.25}]
        if {$bottom_x > $x + 14.0} {error "no place for the bottom plate wire of $name"}
    }
    claim m4 [expr {$top_x - 0.3}] [expr {$track_y($plate) - 0.3}] [expr {$top_x + 0.3}] $y $plate
    vwire m4 $top_x $y $track_y($plate) 0.5
    via via3 $top_x $track_y($plate)
    claim m3 [expr {$top_x - 0.3}] [expr {$track_y($plate) - 0.3}] [expr {$top_x + 0.3}] [expr {$track_y($plate) + 0.3}] $plate
    rect m3 [expr {$top_x - 0.3}] [expr {$track_y($plate) - 0.3}] [expr {$top_x + 0.3}] [expr {$track_y($plate) + 0.3}]
    via via2 $top_x $track_y($plate)
    span $plate $top_x
    claim m3 [expr {$bottom_x - 0.3}] [expr {$track_y(fb) - 0.3}] [expr {$bottom_x + 0.3}] $y fb
    vwire m3 $bottom_x $y $track_y(fb) 0.5
    via via2 $bottom_x $track_y(fb)
    span fb $bottom_x
    set reach [expr {$l / 2.0 + 0.2}]
    extent [expr {$x - $edge_x}] [expr {$y - $reach}] [expr {$x + $edge_x}] [expr {$y + $reach}]
}

# The quarter unit, and the second half of Ch with its bottom edge level
# with the quarter unit's
set quarter_x [expr {$switch_end + 3.0 + $edge_x}]
set quarter_y [expr {$p_base + 4.0}]
lone_unit XC_quarter $quarter_l $quarter_x $quarter_y clq
set lead_x [expr {$quarter_x + 2 * $edge_x + 3.0}]
set lead_y [expr {$quarter_y + ($half_l - $quarter_l) / 2.0}]
lone_unit XC_lead $half_l $lead_x $lead_y sum

# -----------------------------------------------------------------------------
# Shunts below the channel
# -----------------------------------------------------------------------------

# Each shunt moves right until its three risers clear every landing.
proc shunt_clear {x l plate gate} {
    global n_stack track_y
    foreach {riser net} [list $x $plate [expr {$x + $l + 0.29}] vref [expr {$x - 0.8}] $gate] {
        if {[clash m3 [expr {$riser - 0.2}] [expr {$n_stack - 0.2}] [expr {$riser + 0.2}] \
                [expr {$track_y($net) + 0.2}] $net] ne ""} {
            return 0
        }
    }
    return 1
}

set shunts {
    lswq_b clq 20  lswh_b clh 20  lsw1_b cl1 20  lsw2_b cl2 20  lsw4_b cl4 20
    lsw8_b cl8 20  lsw16_b cl16 10  lsw32_b cl32 5  lsw20_b cl20 8
}
set shunt_x [expr {$array_x + 0.5}]
set x [expr {$shunt_x + 1.6}]
foreach {gate plate l} $shunts {
    while {![shunt_clear $x $l $plate $gate]} {
        set x [expr {$x + 0.25}]
    }
    set x [mos XM_shunt_$plate n 0.42 $l 1 $x [list $plate vref] $gate]
}

# every riser claimed in metal3, as wide as its via2's metal3
foreach riser $risers {
    lassign $riser rx top net
    claim m3 [expr {$rx - 0.2}] [expr {$n_stack - 0.2}] [expr {$rx + 0.2}] [expr {$top + 0.2}] $net
}

set shunt_end [expr {$x - $gap}]
set n_tap_y [expr {$n_bottom - 0.8}]

# -----------------------------------------------------------------------------
# Channel, ring and ports
# -----------------------------------------------------------------------------

# ports at the cell's edges: inputs and analog pins left, gates right
set right_end [expr {max($array_right, $lead_x + $edge_x)}]
foreach net {vss vclamp frac vref sum fb} {span $net $array_left}
foreach net {fon_b lswq_b lswh_b lsw1_b lsw2_b lsw4_b lsw8_b lsw16_b lsw32_b lsw20_b} {
    span $net $right_end
}
span vss $shunt_x

draw_tracks
ring $shunt_x $shunt_end $n_tap_y
ports {
    vss min vclamp min frac min vref min sum min fb min fon_b max lswq_b max
    lswh_b max lsw1_b max lsw2_b max lsw4_b max lsw8_b max lsw16_b max
    lsw32_b max lsw20_b max
}
write_cell a3_network

} message]} {
    puts stderr "a3_network.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
