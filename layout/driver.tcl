# =============================================================================
# driver.tcl: layout of A6's two-stage driver
# =============================================================================

source [file join [file dirname [file normalize [info script]]] channel.tcl]

if {[catch {

begin_cell driver

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

tracks {vdd ib zc mirror first out bias_n inn inp tail vss}

# -----------------------------------------------------------------------------
# PMOS row: Miller network, bias diodes, mirror quad and output source
# -----------------------------------------------------------------------------

# Cc left of the rows, where only the bias and tail devices lie below, so
# that its metal3 to out passes no riser of a higher track
set x 2.0
mim XCC 20 $x $p_base zc out
set x [expr {$x + 20 + 1.86 + 3.0}]
set x [resistor XRZ sky130_fd_pr__res_high_po_1p41 1 2 1 $x p {zc first}]
set x [expr {$x + 1.0}]

set well_start $x
set x [expr {$x + 1.6}]
set x [mos XMB1 p 32 2 1 $x {ib vdd} ib]
set x [mos XMB2 p 32 2 1 $x {bias_n vdd} ib]

# mirror halves as an ABBA quad
foreach {name drain} {XMM1a mirror XMM2a first XMM2b first XMM1b mirror} {
    set x [mos $name p 10 1 2 $x [list vdd $drain vdd] mirror]
}

set output_nets {vdd}
for {set k 0} {$k < 11} {incr k} {lappend output_nets out vdd}
set x [mos XMO1 p 10 0.5 22 $x $output_nets first]
set well_end [expr {$x - $gap}]
well vdd $well_start $well_end [expr {$p_base + 32 + 0.32}]

# The bias diodes are 32 um tall, so a tap column under the well's tie keeps
# their middle within 15 um of a tap (LU.3).
set tap_top [expr {$p_base + 32}]
rect mvnsd [expr {$well_start - 0.25}] $p_base [expr {$well_start + 0.25}] $tap_top
rect mvnsc [expr {$well_start - 0.085}] [expr {$p_base + 0.2}] [expr {$well_start + 0.085}] [expr {$tap_top - 0.2}]
rect li    [expr {$well_start - 0.165}] $p_base [expr {$well_start + 0.165}] $tap_top
rect mcon  [expr {$well_start - 0.085}] [expr {$p_base + 0.2}] [expr {$well_start + 0.085}] [expr {$tap_top - 0.2}]

# -----------------------------------------------------------------------------
# NMOS row: bias, tail, input pair and output sink
# -----------------------------------------------------------------------------

set x 4.0
set n_start $x
set x [mos XMB3 n 10 1 1 $x {bias_n vss} bias_n]
set x [mos XMT  n 10 1 4 $x {vss tail vss tail vss} bias_n]

# Input pair: one common-centroid row with a dummy at each end, drains
# A B B A A B B A with two fingers each (A = XMI1 on inn)
set pair_x $x
set step [expr {2 + 0.29}]
set pair_nets [pair_stripes tail {mirror first first mirror mirror first first mirror}]
set x [mos XMI n 10 2 18 $x $pair_nets "" native]
set pad_y $gate_pad(XMI)
set inp_y [expr {$pad_y - 0.8}]
set n_tap_y [expr {$inp_y - 1.2}]

set inn_fingers {1 2 7 8 9 10 15 16}
set inp_fingers {3 4 5 6 11 12 13 14}
foreach k $inn_fingers {
    via via1 [expr {$pair_x + ($k + 0.5) * $step}] $pad_y
}
foreach k $inp_fingers {
    set gx [expr {$pair_x + ($k + 0.5) * $step}]
    vwire m1 $gx $pad_y $inp_y
    via via1 $gx $inp_y
}

# dummy gates on the tail, so that each dummy is shorted whole
foreach k {0 17} {
    rise [expr {$pair_x + ($k + 0.5) * $step}] [expr {$pad_y - 0.115}] tail
}

set inn_riser [expr {$pair_x + 18 * $step + 0.8}]
set inp_riser [expr {$pair_x - 0.8}]
hwire m2 $pad_y [expr {$pair_x + 1.5 * $step}] [expr {$inn_riser + 0.15}]
hwire m2 $inp_y [expr {$inp_riser - 0.15}] [expr {$pair_x + 14.5 * $step}]
via via1 $inn_riser $pad_y
via via1 $inp_riser $inp_y
rise $inn_riser $pad_y inn
rise $inp_riser $inp_y inp
n_extent $inp_riser [expr {$inp_y - 0.3}] $inn_riser $pad_y

set x [expr {$x + 2.0}]
set sink_nets {vss}
for {set k 0} {$k < 10} {incr k} {lappend sink_nets out vss}
set x [mos XMO2 n 10 1 20 $x $sink_nets bias_n]
set n_end [expr {$x - $gap}]

# -----------------------------------------------------------------------------
# Channel, ring and ports
# -----------------------------------------------------------------------------

draw_tracks
ring [expr {$n_start - 2.0}] $n_end $n_tap_y
ports {vdd min vss min ib min inp min inn max out max}
write_cell driver

} message]} {
    puts stderr "driver.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
