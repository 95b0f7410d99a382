* =============================================================================
* a3_loop.inc: channel with A3's loop opened at its output
* =============================================================================

.include channel_loop.inc

* The probe runs between A3's output and vc, ahead of A3's feedback network
* and of every load on vc: A1's input, A2's network, A5's ladder, A6's input
* and the C-fast array into pip. The probe's feedback side fb is vc.
xdut     vdd 0 vref ibias vclamp pip iout range
+        comp0 comp1 comp2 comp3 comp4 comp5 lag0 lag1 lag2 lag3 lag4 lag5
+        leak0 leak1 leak2 leak3 leak4 leak5
+        cfast0 cfast1 cfast2 cfast3 cfast4 cfast5 cfast6
+        a3_out fb frac frac leak leak o1 vn  hauclamp_core

vprobe   fb       a3_out   dc 0 ac 1
iprobe   0        a3_out   dc 0 ac 0
