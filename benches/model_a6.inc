* =============================================================================
* model_a6.inc: A6 with Cinj into a held pipette, for the model
* =============================================================================

vrefsrc  vref      0        {vref}
ibias    vdd       ibias    10u
xbias    vdd 0 ibias vdd vdd vdd vdd vdd ib6                     bias

* A3's output, about 100 Ohm
vvc      vc_src    0        dc {vref} ac 0
rvc      vc_src    vc       100

* pip held at the bath, an ammeter for Cinj's current
vpip     pip       0        dc {vref}

xa6      vdd 0 ib6 vc vref pip vn vn
+        cfast0 cfast1 cfast2 cfast3 cfast4 cfast5 cfast6          a6
cw_vn    vn        0        30f
