# =============================================================================
# merged.tcl: flat extraction with parallel fingers merged
# =============================================================================

# Magic's own extraction writes every finger as a device of its own, which
# makes the channel's transients two to four times slower with the op-amp's
# 40-finger pairs. Merging parallel devices of equal size into one with M
# keeps every finger's junctions and every wiring capacitance.

if {[catch {

set cell $::env(CELL)
path search [concat $::env(CELL_FOLDER) [path search]]
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o ${cell}_flat.spice

} message]} {
    puts stderr "merged.tcl: $message"
    exit 1
}
quit -noprompt
