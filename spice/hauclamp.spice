* =============================================================================
* hauclamp.spice: one whole-cell voltage-clamp channel
* =============================================================================

.subckt hauclamp vdd vss vref ibias vclamp pip iout range
+ comp0 comp1 comp2 comp3 comp4 comp5 lag0 lag1 lag2 lag3 lag4 lag5
+ leak0 leak1 leak2 leak3 leak4 leak5
+ cfast0 cfast1 cfast2 cfast3 cfast4 cfast5 cfast6

* A3's output joined to vc, A4's to frac and A5's to leak
xcore   vdd vss vref ibias vclamp pip iout range
+       comp0 comp1 comp2 comp3 comp4 comp5 lag0 lag1 lag2 lag3 lag4 lag5
+       leak0 leak1 leak2 leak3 leak4 leak5
+       cfast0 cfast1 cfast2 cfast3 cfast4 cfast5 cfast6
+       vc vc frac frac leak leak o1 vn                            hauclamp_core

.ends hauclamp

* -----------------------------------------------------------------------------
* Channel with the outputs of A3, A4 and A5 as pins of their own
* -----------------------------------------------------------------------------

* Each amplifier's output (a3_out, a4_out, a5_out) is apart from the node
* that its feedback network and its loads hang on (vc, frac, leak), so that
* each loop can be opened in the channel as built. o1 and vn are pins so that
* the benches reach them as xdut.o1 and xdut.vn.
.subckt hauclamp_core vdd vss vref ibias vclamp pip iout range
+ comp0 comp1 comp2 comp3 comp4 comp5 lag0 lag1 lag2 lag3 lag4 lag5
+ leak0 leak1 leak2 leak3 leak4 leak5
+ cfast0 cfast1 cfast2 cfast3 cfast4 cfast5 cfast6
+ a3_out vc a4_out frac a5_out leak o1 vn

xbias   vdd vss ibias ib1 ib2 ib3 ib4 ib5 ib6                    bias
xctrl   vdd vss range comp0 comp1 comp2 comp3 comp4 comp5
+       lag0 lag1 lag2 lag3 lag4 lag5
+       cfast0 cfast1 cfast2 cfast3 cfast4 cfast5 cfast6 fon_b
+       lswq_b lswh_b lsw1_b lsw2_b lsw4_b lsw8_b lsw16_b lsw32_b lsw20_b ctrl

* headstage and difference amplifier
xa1     vdd vss ib1 vc pip o1 o1 range                           a1
xa2     vdd vss ib2 o1 vc leak vref iout iout                    a2

* leak subtraction, A4's circuit driven from vc
xa5     vdd vss ib5 vc vref a5_out leak
+       leak0 leak1 leak2 leak3 leak4 leak5                       a4

* compensation path
xa4     vdd vss ib4 iout vref a4_out frac
+       comp0 comp1 comp2 comp3 comp4 comp5                       a4
xa3     vdd vss ib3 vclamp frac vref a3_out vc fon_b
+       lswq_b lswh_b lsw1_b lsw2_b lsw4_b lsw8_b lsw16_b lsw32_b lsw20_b a3

* electrode neutralization, Cinj from vn into pip
xa6     vdd vss ib6 vc vref pip vn vn
+       cfast0 cfast1 cfast2 cfast3 cfast4 cfast5 cfast6           a6

* wiring estimate
* These wires run between the levels' leaves, which no leaf's extraction
* holds, so they stay estimates until the channel is drawn whole.
cw_o1   o1   vss  50f
cw_vc   vc   vss  50f
cw_frac frac vss  30f
cw_leak leak vss  30f
cw_vn   vn   vss  30f

.ends hauclamp_core
