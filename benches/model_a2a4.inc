* =============================================================================
* model_a2a4.inc: A2 driving A4, with A5, for the model
* =============================================================================

vrefsrc  vref      0        {vref}
ibias    vdd       ibias    10u
xbias    vdd 0 ibias vdd ib2 vdd ib4 ib5 vdd                     bias

* A1's output and vc, about 100 Ohm each
vo1      o1_src    0        dc {vref} ac 0
ro1      o1_src    o1       100
vvc      vc_src    0        dc {vref} ac 0
rvc      vc_src    vc       100

xa2      vdd 0 ib2 o1 vc leak vref iout iout                     a2
xa5      vdd 0 ib5 vc vref leak leak leak0 leak1 leak2 leak3 leak4 leak5  a4
xa4      vdd 0 ib4 iout vref frac frac comp0 comp1 comp2 comp3 comp4 comp5  a4

* A3's fraction input at its summing node
rfrac    frac      vref     250k
ciout    iout      0        50f
cw_frac  frac      0        30f
cw_leak  leak      0        30f
