* =============================================================================
* channel.inc: channel under test with its pin sources
* =============================================================================

* reference, bias and current output load
vrefsrc  vref_src 0        {vref}
rvref    vref_src vref     10
ibias    vdd      ibias    10u
ciout    iout     0        10p

* channel, with an ammeter for the pipette current
xdut     vdd 0 vref ibias vclamp pip_dut iout range
+        comp0 comp1 comp2 comp3 comp4 comp5 lag0 lag1 lag2 lag3 lag4 lag5
+        leak0 leak1 leak2 leak3 leak4 leak5
+        cfast0 cfast1 cfast2 cfast3 cfast4 cfast5 cfast6 hauclamp
vpipette pip_dut  pip      dc 0

* logic pins
.include logic_pins.inc
