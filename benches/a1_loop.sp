* a1_loop: A1 loop gain on both feedback ranges
* =============================================================================
* a1_loop.sp: A1 loop gain on both ranges, biased by the bias cell
* =============================================================================

.include cell.inc
.include a1_loop.inc

vdd     vdd       0        {vdd}
vref    vref_src  0        {vref}
rref    vref_src  vref     10
ibias   vdd       ibias    10u
xbias   vdd 0 ibias ib1 vdd vdd vdd vdd vdd  bias

.end
