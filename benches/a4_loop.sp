* a4_loop: A4 loop gain in the channel at every code
* =============================================================================
* a4_loop.sp: A4 loop gain in the channel, every code, with its lag and C-fast
* =============================================================================

.include channel_loop.inc

xdut     vdd 0 vref ibias vclamp pip iout range
+        comp0 comp1 comp2 comp3 comp4 comp5 lag0 lag1 lag2 lag3 lag4 lag5
+        leak0 leak1 leak2 leak3 leak4 leak5
+        cfast0 cfast1 cfast2 cfast3 cfast4 cfast5 cfast6
+        vc vc a4_out fb leak leak o1 vn  hauclamp_core

vprobe   fb       a4_out   dc 0 ac 1
iprobe   0        a4_out   dc 0 ac 0

* The probe runs between A4's output and frac, ahead of A4's feedback
* network and of A3's input on frac. With the compensation on, A4's loop
* holds the compensation's own path through A3, A1, the cell and A2, so each
* code runs where that path is stable: at the longest lag, on a cell whose
* series resistance puts the code at 75% at the nominal Rf (code x 167 kOhm;
* code 0 on the specification's cell). Code 24 also runs on the
* specification's cell at lag 16 and 63, and with C-fast at code 49 at short
* lag 16. The records named untrimmed are code 24 on that cell at lag 0 and
* 4, below the lag that the step bench trims at fast: there the loop through
* the cell turns T's phase a whole turn below A4's crossover and the channel
* rings, whatever A4's own margin. They are printed as pm_untrimmed and judge
* no row.
.control
set project = $ROOT
set loop_output = a4_out
set dac = comp
set comp = 0
set prefix = loop
set cfast = 0
set lag = 63
set rs_per_code = 166.67e3
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )
source $project/benches/dac_loop_sweep.inc
set rs_per_code = 0
set codes = ( 24 )
set lag = 16
source $project/benches/dac_loop_sweep.inc
set cfast = 49
source $project/benches/dac_loop_sweep.inc
set prefix = untrimmed
set cfast = 0
foreach lag 0 4
  source $project/benches/dac_loop_sweep.inc
end
.endc
.end
