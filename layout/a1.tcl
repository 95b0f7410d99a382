# =============================================================================
# a1.tcl: layout of the headstage A1 and its feedback network
# =============================================================================

source [file join [file dirname [file normalize [info script]]] channel.tcl]

if {[catch {

begin_cell a1

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

tracks {
    vdd ib range range_bar switch_gate switch_well pip branch_500k fb vc
    tail steer tail_n top_bias top_bias_source top_source_l top_source_r
    top_l top_r cascode_p ab_p ab_p_mid left_p gate_p miller_p o1 miller_n
    gate_n left_n fold_l fold_r sink_source_l sink_source_r cascode_n ab_n
    ab_n_mid bias_n vss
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
# Channel, ring and ports
# -----------------------------------------------------------------------------

draw_tracks
ring 22.0 [expr {$n_end - 1.0}] $n_tap_y
ports {vdd min vss min ib min vc max pip max o1 min fb max range min}
write_cell a1

} message]} {
    puts stderr "a1.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
