* a1_alone: A1 loop gain on both feedback ranges, A1 alone
* =============================================================================
* a1_alone.sp: A1 loop gain on both ranges, biased by a bench source
* =============================================================================

.include cell.inc
.include a1_loop.inc

vdd     vdd       0        {vdd}
vref    vref_src  0        {vref}
rref    vref_src  vref     10

* the bias cell's 5 uA for A1, so that A1 is the only drawn cell in the run
iamp    ib1       0        5u

.end
