* a5_loop: A5 loop gain in the channel at every code
* =============================================================================
* a5_loop.sp: A5 loop gain in the channel, every leak code
* =============================================================================

.include channel_loop.inc

* The probe runs between A5's output and leak, ahead of A5's feedback
* network and of A2's input on leak. With the compensation on, A5's loop
* holds a path through A2, A4 and A3 back to vc, A5's input.
xdut     vdd 0 vref ibias vclamp pip iout range
+        comp0 comp1 comp2 comp3 comp4 comp5 lag0 lag1 lag2 lag3 lag4 lag5
+        leak0 leak1 leak2 leak3 leak4 leak5
+        cfast0 cfast1 cfast2 cfast3 cfast4 cfast5 cfast6
+        vc vc frac frac a5_out fb o1 vn  hauclamp_core

vprobe   fb       a5_out   dc 0 ac 1
iprobe   0        a5_out   dc 0 ac 0

* Every leak code with the compensation off at lag 0, and the codes of both
* ends and the middle with the compensation at code 24 and lag 16, on the
* specification's cell.
.control
set project = $ROOT
set loop_output = a5_out
set dac = leak
set prefix = loop
set rs_per_code = 0
set cfast = 0
set lag = 0
set comp = 0
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )
source $project/benches/dac_loop_sweep.inc
set prefix = loop_comp24
set lag = 16
set comp = 24
set codes = ( 0 32 63 )
source $project/benches/dac_loop_sweep.inc
.endc
.end
