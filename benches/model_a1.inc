* =============================================================================
* model_a1.inc: A1 in its transimpedance loop, for the model
* =============================================================================

.param range_bit = 1
.csparam sheet_xhigh = {sw_sky130_fd_pr__res_xhigh_po_rs}

vrefsrc  vref      0        {vref}
ibias    vdd       ibias    10u
xbias    vdd 0 ibias ib1 ib2 vdd vdd vdd vdd                     bias

* A3's output at rest, about 100 Ohm, and the electrode
vvc      vc_src    0        dc {vref} ac 0
xrvc     vc_src    vc       0        sky130_fd_pr__res_high_po w=5.73 l=0.5
celectrode pip     vref     5p
itest    0         pip      dc 0 ac 0

vrange   range_src 0        {3.3 * range_bit}
rrange   range_src range    1k

xa1      vdd 0 ib1 vc pip o1 o1 range                            a1

* A2 as o1's load, A5's output at rest
xa2      vdd 0 ib2 o1 vc leak vref iout iout                     a2
rleak    vref      leak     100
ciout    iout      0        10p
cw_o1    o1        0        50f
cw_vc    vc        0        50f

* res_xhigh_po can settle hundreds of volts away
.nodeset v(o1)=1.4 v(pip)=1.4
