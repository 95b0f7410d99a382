#!/usr/bin/env bash
# =============================================================================
# reg_flow.sh: routed control register and chained pair on sky130hd
# =============================================================================

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=$ROOT/build/reg_flow
DESIGNS="hauclamp_reg hauclamp_reg_pair"
LIB_DIR=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The kit's nearest Liberty to vccd's slow corner (ss, 1.60 V, 70 C) and
# fast corner (ff, 1.95 V, 0 C)
SLOW_LIB=$LIB_DIR/sky130_fd_sc_hd__ss_100C_1v60.lib
FAST_LIB=$LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Power is given at the typical corner, or at the slow one where the kit
# has no typical Liberty
POWER_LIB=$LIB_DIR/sky130_fd_sc_hd__tt_025C_1v80.lib
[ -f "$POWER_LIB" ] || POWER_LIB=$SLOW_LIB

fail() { echo "reg_flow: $*" >&2; exit 1; }

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

[ -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
for tool in make flock openroad yosys python3; do
    command -v $tool >/dev/null || fail "$tool not found"
done
for file in "$SLOW_LIB" "$FAST_LIB" "$POWER_LIB" "$ROOT/flow/reg.mk" "$ROOT/flow/reg.sdc" "$ROOT/flow/reg_pair.sv"; do
    [ -f "$file" ] || fail "missing $file"
done
compgen -G "$ROOT/rtl/*.sv" >/dev/null || fail "no RTL in $ROOT/rtl"

# One run at a time, because every run starts from an empty folder
mkdir -p "$ROOT/build"
exec 9>"$ROOT/build/reg_flow.lock"
flock 9

rm -rf "$OUT"
mkdir -p "$OUT"

# -----------------------------------------------------------------------------
# Scripts for the flow, the final timing and power
# -----------------------------------------------------------------------------

# The SDC's port budgets are taken from the built tree, so it is read again
# before the only timing repair of the CTS step.
cat >"$OUT/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
read_sdc $::env(REG_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
TCL

cat >"$OUT/final.tcl" <<'TCL'
set results $::env(REG_RESULTS)
set ::clock_tree_built 1
read_liberty $::env(REG_LIB)
read_db $results/6_final.odb
read_sdc $::env(REG_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts [format "core_area_um2 %.3f" [expr {double([$core dx]) * [$core dy] / $units / $units}]]
puts "antenna_violations [check_antennas]"
puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# The hop runs from the first copy's registers to the second's
if {$::env(REG_PAIR)} {
    foreach copy {first second} {
        set $copy {}
        foreach register [all_registers] {
            if {[string match $copy.* [get_full_name $register]]} { lappend $copy $register }
        }
    }
    foreach {name side} {hop_setup_slack_ns max hop_hold_slack_ns min} {
        set paths [find_timing_paths -from $first -to $second -path_delay $side -group_path_count 1]
        if {![llength $paths]} { error "no timing path from the first copy to the second" }
        puts "$name [sta::format_time [[lindex $paths 0] slack] 4]"
    }
    report_checks -from $first -to $second -path_delay min_max -format full_clock_expanded
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
TCL

cat >"$OUT/power.tcl" <<'TCL'
set results $::env(REG_RESULTS)
read_liberty $::env(REG_LIB)
read_db $results/6_final.odb
read_sdc $::env(REG_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

if {$::env(REG_STATE) eq "shift"} {
    set period [get_property [get_clocks sclk] period]
    puts "clock_period_ns $period"

    # A random frame toggles sdi on half the cycles (0.5 a cycle). rst_n
    # stays high and load low, because one strobe a frame adds little.
    set_power_activity -input_ports sdi   -activity 0.5 -duty 0.5
    set_power_activity -input_ports load  -activity 0   -duty 0
    set_power_activity -input_ports rst_n -activity 0   -duty 1

    # OpenSTA adds up the toggle rates of an XOR's inputs, which put the
    # frame check's nets at up to 70 transitions a cycle. Every net is
    # capped at one transition a cycle, the most that a net fed from one
    # clock edge makes without glitches.
    set cap [expr {1.0 / [sta::time_ui_sta $period]}]
    set capped {}
    foreach pin [get_pins -of_objects [get_cells *] -filter "direction==output"] {
        lassign [get_property $pin activity] density duty origin
        if {$origin eq "propagated" && $density > $cap} { lappend capped $pin $duty }
    }
    foreach {pin duty} $capped {
        set_power_activity -pins $pin -activity 1 -duty $duty
    }
    puts "capped_nets [expr {[llength $capped] / 2}]"
} else {
    # sclk stops low and every input is held, which leaves leakage only.
    # OpenSTA takes no activity on a clock port, and case analysis on sclk
    # crashed its power engine, so the clock is removed instead.
    delete_clock [all_clocks]
    set_power_activity -input -density 0 -duty 0
    set_power_activity -input_ports rst_n -density 0 -duty 1
}

report_power -digits 6
TCL

# -----------------------------------------------------------------------------
# Flow, both designs beside each other on one core each
# -----------------------------------------------------------------------------

run_design() {
    local design=$1
    ( cd "$OUT" && make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
          DESIGN_CONFIG="$ROOT/flow/reg.mk" DESIGN_NAME=$design \
          REG_ROOT="$ROOT" REG_WORK="$OUT" WORK_HOME="$OUT" \
          REG_SLOW_LIB="$SLOW_LIB" REG_FAST_LIB="$FAST_LIB" \
          NUM_CORES=1 finish ) >"$OUT/$design.make.log" 2>&1
}

start=$SECONDS
pids=()
for design in $DESIGNS; do
    run_design $design &
    pids+=($!)
done
status=0
for pid in "${pids[@]}"; do
    wait $pid || status=1
done
[ $status -eq 0 ] || { tail -n 30 "$OUT"/*.make.log >&2; fail "flow failed, logs in $OUT"; }
echo "reg_flow: flow took $((SECONDS - start)) s" >&2

# -----------------------------------------------------------------------------
# Routed timing, one corner an OpenROAD run
# -----------------------------------------------------------------------------

for design in $DESIGNS; do
    results=$OUT/results/sky130hd/$design/base
    for corner in slow fast; do
        lib=$SLOW_LIB
        [ $corner = fast ] && lib=$FAST_LIB
        pair=0
        [ $design = hauclamp_reg_pair ] && pair=1
        REG_RESULTS=$results REG_LIB=$lib REG_SDC=$ROOT/flow/reg.sdc REG_PAIR=$pair \
            openroad -no_init -exit -threads 1 "$OUT/final.tcl" \
            >"$OUT/${design}_$corner.sta.rpt" 2>&1 || fail "timing of $design at $corner failed"
    done
done

# -----------------------------------------------------------------------------
# Power of the routed register, shifting and idle
# -----------------------------------------------------------------------------

results=$OUT/results/sky130hd/hauclamp_reg/base
for state in shift idle; do
    REG_RESULTS=$results REG_LIB=$POWER_LIB REG_SDC=$ROOT/flow/reg.sdc REG_STATE=$state \
        openroad -no_init -exit -threads 1 "$OUT/power.tcl" \
        >"$OUT/hauclamp_reg_$state.power.rpt" 2>&1 || fail "power of hauclamp_reg while $state failed"
done

exec python3 "$ROOT/benches/reg_flow.py" --reports "$OUT"
