#!/usr/bin/env bash
# =============================================================================
# synth_netlist.sh: gate netlist of the control register
# =============================================================================

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${1:-$ROOT/build/reg}
TOP=hauclamp_reg
LIB=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Power-gating and probe cells stay out, as in the stock flow
DONT_USE="-dont_use *lpflow* -dont_use *probe*"

fail() { echo "synth_netlist: $*" >&2; exit 1; }

command -v yosys >/dev/null || fail "yosys not found"
[ -f "$LIB" ] || fail "missing $LIB"
sources=("$ROOT"/rtl/*.sv)
[ -f "${sources[0]}" ] || fail "no RTL in $ROOT/rtl"

mkdir -p "$OUT"
rm -f "$OUT/$TOP.v" "$OUT/$TOP.stat"

# -----------------------------------------------------------------------------
# Synthesis and mapping
# -----------------------------------------------------------------------------

# Any latch, and any generic cell that mapping left behind, stops the run.
yosys -q -l "$OUT/synth.log" -p "
    read_liberty -lib $LIB
    read_slang ${sources[*]} --top $TOP
    hierarchy -check -top $TOP
    synth -top $TOP -flatten
    select -assert-none t:\$*latch* t:\$_DLATCH*
    dfflibmap -liberty $LIB $DONT_USE
    abc -liberty $LIB $DONT_USE
    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    setundef -zero
    opt_clean -purge
    select -assert-none t:\$*
    select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:sky130_fd_sc_hd__dlclkp* t:sky130_fd_sc_hd__sdlclkp*
    check -assert
    tee -q -o $OUT/$TOP.stat stat -liberty $LIB
    write_verilog -noattr -noexpr -nohex -nodec $OUT/$TOP.v
" || fail "synthesis failed, see $OUT/synth.log"

[ -s "$OUT/$TOP.v" ] || fail "no netlist written"
echo "synth_netlist: $OUT/$TOP.v"
