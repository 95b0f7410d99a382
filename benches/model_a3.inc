* =============================================================================
* model_a3.inc: A3 with its lag and a spare op-amp, for the model
* =============================================================================

vrefsrc  vref      0        {vref}
ibias    vdd       ibias    10u
xbias    vdd 0 ibias vdd ib2 ib3 vdd vdd vdd                     bias

xctrl    vdd 0 range comp0 comp1 comp2 comp3 comp4 comp5
+        lag0 lag1 lag2 lag3 lag4 lag5
+        cfast0 cfast1 cfast2 cfast3 cfast4 cfast5 cfast6 fon_b
+        lswq_b lswh_b lsw1_b lsw2_b lsw4_b lsw8_b lsw16_b lsw32_b lsw20_b ctrl

* command, with an ammeter for R3a's current, and A4's output
vclamp   vclamp    0        dc {vref} ac 1
vfrac    frac_src  0        dc {vref}
rfrac    frac_src  frac     100

xa3      vdd 0 ib3 vclamp frac vref vc vc fon_b
+        lswq_b lswh_b lsw1_b lsw2_b lsw4_b lsw8_b lsw16_b lsw32_b lsw20_b a3

* A1's input on vc
cw_vc    vc        0        50f
cin_a1   vc        vref     0.3p

* the same op-amp as a follower at vref, for its input noise
vspare   spare_in  0        dc {vref} ac 1
xspare   vdd 0 ib2 spare_in spare spare cc cc                    opamp
rspare   spare     vref     400k
