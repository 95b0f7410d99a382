# =============================================================================
# ctrl.tcl: layout of the compensation, C-fast and lag switch drivers
# =============================================================================

source [file join [file dirname [file normalize [info script]]] channel.tcl]

# -----------------------------------------------------------------------------
# Gates
# -----------------------------------------------------------------------------

# One half of a CMOS gate as a single multi-finger device with a gate net of
# its own on every finger, so that series stacks share their diffusion. An
# empty stripe net is a node inside a stack and takes no wire. A stripe on
# the strap net joins the others of that net through a metal2 strap under
# the PMOS row instead of a track. Each gate leaves its pad on a metal2 line
# of its own, the left half of the fingers to risers left of the device and
# the right half to the right, the outer fingers on the inner lines. x is the
# first free riser column, and the next one is returned.
proc half_gate {name side w nf x stripes gates {strap ""}} {
    global p_base n_base line_top line_bottom
    set l 0.5
    set step [expr {$l + 0.29}]
    set left [expr {($nf + 1) / 2}]
    set right [expr {$nf - $left}]
    set x0 [expr {$x + $left * 0.8}]
    set xe [expr {$x0 + $nf * $step}]
    set pad_y [mos_cell $name $side $w $l $nf $x0]
    if {$side eq "p"} {
        set edge $p_base
        set out 0.8
    } else {
        set edge $n_base
        set out -0.8
    }

    # stripes
    set strap_y [expr {$p_base - 1.2}]
    set strap_x {}
    set j 0
    foreach net $stripes {
        set sx [expr {$x0 + $j * $step}]
        if {$net eq $strap && $strap ne ""} {
            vwire m1 $sx [expr {$strap_y - 0.13}] $edge
            via via1 $sx $strap_y
            lappend strap_x $sx
        } elseif {$net ne ""} {
            connect $side $sx $edge $net
        }
        incr j
    }
    if {[llength $strap_x] > 1} {
        hwire m2 $strap_y [expr {[lindex $strap_x 0] - 0.15}] [expr {[lindex $strap_x end] + 0.15}]
    }

    # gates
    set last_y $pad_y
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x0 + ($k + 0.5) * $step}]
        if {$k < $left} {
            set level $k
            set riser [expr {$x0 - 0.8 * ($level + 1)}]
        } else {
            set level [expr {$nf - 1 - $k}]
            set riser [expr {$xe + 0.8 * ($level + 1)}]
        }
        set gy [expr {$pad_y + $level * $out}]
        if {$level > 0} {vwire m1 $gx $pad_y $gy}
        via via1 $gx $gy
        hwire m2 $gy [expr {min($gx, $riser) - 0.15}] [expr {max($gx, $riser) + 0.15}]
        via via1 $riser $gy
        connect $side $riser $gy [lindex $gates $k]
        if {abs($gy - $edge) > abs($last_y - $edge)} {set last_y $gy}
    }

    set x_right [expr {$xe + 0.8 * $right}]
    if {$side eq "p"} {
        set line_top [expr {max($line_top, $last_y)}]
        extent $x $p_base $x_right [expr {$last_y + 0.3}]
    } else {
        set line_bottom [expr {min($line_bottom, $last_y)}]
        n_extent $x [expr {$last_y - 0.3}] $x_right $n_base
    }
    return [expr {$x_right + 0.8}]
}

if {[catch {

begin_cell ctrl

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

tracks {
    vdd fon_b lswq_b lswh_b lsw1_b lsw2_b lsw4_b lsw8_b lsw16_b lsw32_b lsw20_b
    cfast_off cfast_on cfast_none_low cfast_none_high any none_low none_high
    range c0 c1 c2 c3 c4 c5 l0 l1 l2 l3 l4 l5 f0 f1 f2 f3 f4 f5 f6 vss
}

set line_top    $p_base
set line_bottom $n_base

# name, PMOS width, PMOS stripes, NMOS width, NMOS stripes, gates
set gates {
    none_low        3 {vdd "" "" none_low}
                    1 {none_low vss none_low vss}                   {c0 c1 c2}
    none_high       3 {vdd "" "" none_high}
                    1 {none_high vss none_high vss}                 {c3 c4 c5}
    any             2 {any vdd any}
                    2 {any "" vss}                                  {none_low none_high}
    fon             4 {fon_b vdd fon_b}
                    4 {fon_b "" vss}                                {range any}
    cfast_low       4 {vdd "" "" "" cfast_none_low}
                    1 {cfast_none_low vss cfast_none_low vss cfast_none_low}
                                                                    {f0 f1 f2 f3}
    cfast_high      3 {vdd "" "" cfast_none_high}
                    1 {cfast_none_high vss cfast_none_high vss}     {f4 f5 f6}
    cfast           2 {cfast_on vdd cfast_on}
                    4 {cfast_on "" vss}                             {cfast_none_low cfast_none_high}
    cfast_off       4 {cfast_off vdd}
                    2 {cfast_off vss}                               {cfast_on}
    lswq            2 {lswq_b vdd lswq_b}
                    2 {lswq_b "" vss}                               {cfast_on l0}
    lswh            2 {lswh_b vdd lswh_b}
                    2 {lswh_b "" vss}                               {cfast_on l1}
    lsw16           2 {lsw16_b vdd lsw16_b}
                    2 {lsw16_b "" vss}                              {cfast_off l4}
    lsw32           4 {lsw32_b vdd lsw32_b}
                    4 {lsw32_b "" vss}                              {cfast_off l5}
    lsw20           4 {lsw20_b vdd}
                    2 {lsw20_b vss}                                 {cfast_off}
}

# AOI22 per lag bit: long mode (cfast_off) on one bit, short mode (cfast_on)
# on the bit two places up
set aoi {lsw1 l0 l2 lsw2 l1 l3 lsw4 l2 l4 lsw8 l3 l5}

# -----------------------------------------------------------------------------
# Rows: each gate's PMOS above the channel and its NMOS below
# -----------------------------------------------------------------------------

set x_start 4.0
set well_start $x_start
set px [expr {$x_start + 0.8}]
set nx $px
set tap_x1 $x_start

foreach {name p_w p_nets n_w n_nets inputs} $gates {
    set nf [llength $inputs]
    set px [half_gate XM${name}_p p $p_w $nf $px $p_nets $inputs]
    set nx [half_gate XM${name}_n n $n_w $nf $nx $n_nets $inputs]
    set px [set nx [expr {max($px, $nx)}]]
}

# The PMOS pairs of an AOI22 are joined at a node of their own on the
# strap; the NMOS stacks share no stripe.
foreach {name long short} $aoi {
    set node ${name}_t
    set px [half_gate XM${name}_p p 4 4 $px [list $node vdd $node ${name}_b $node] \
        [list cfast_off $long cfast_on $short] $node]
    set nx [half_gate XM${name}_n n 2 4 $nx [list vss "" ${name}_b "" vss] \
        [list $long cfast_off cfast_on $short]]
    set px [set nx [expr {max($px, $nx)}]]
}
set x_end [expr {$px - 0.8}]

# -----------------------------------------------------------------------------
# Well, channel, ring and ports
# -----------------------------------------------------------------------------

well vdd $well_start $x_end [expr {$line_top + 0.3}]
set n_tap_y [expr {$n_bottom - 0.8}]
draw_tracks
ring $tap_x1 $x_end $n_tap_y
ports {
    vdd min vss min range min c0 min c1 min c2 min c3 min c4 min c5 min
    l0 min l1 min l2 min l3 min l4 min l5 min
    f0 min f1 min f2 min f3 min f4 min f5 min f6 min
    fon_b max lswq_b max lswh_b max lsw1_b max lsw2_b max lsw4_b max
    lsw8_b max lsw16_b max lsw32_b max lsw20_b max
}
write_cell ctrl

} message]} {
    puts stderr "ctrl.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
