* =============================================================================
* function.sp: whole-channel transient with every mode change
* =============================================================================

.include ../spice/a2.spice
.include ../spice/a3.spice
.include ../spice/a4.spice
.include ../spice/a6.spice
.include ../spice/hauclamp.spice
.include channel.inc
.include cell.inc

.csparam supply_v = {vdd}
.csparam sheet_xhigh = {sw_sky130_fd_pr__res_xhigh_po_rs}
.param hi = 3.3

vdd      vdd    0  {vdd}
xcell    pip    vref cell

* command: -50 mV at the pipette until 420 us, so that the cell is settled at
* its holding level when the leak code is set, then 0 mV with a 5 us 10-90% edge
vclamp   vclamp 0  pwl(0 {vref+0.05} 420u {vref+0.05} 426.25u {vref})

* Test currents out of pip, through a 1 GOhm source: +-200 nA on the 5 MOhm
* range, +-2 uA and +-2.4 uA on the 500 kOhm range
itest    pip    vref pwl(0 0 150u 0 151u 200n 200u 200n 201u -200n 250u -200n 251u 0
+                       500u 0 501u 2u 550u 2u 551u -2u 600u -2u 601u 0
+                       700u 0 701u 2.4u 750u 2.4u 751u -2.4u 800u -2.4u 801u 0)
rtest    pip    vref 1g

* Overload source, 1 uA out of pip through 2.4 MOhm, connected from 1520 us
* to 1660 us by a bench switch
voversrc over   vref -2.4
rover    over   overx 2.4meg
sover    overx  pip  overctl 0 benchswitch
voverctl overctl 0   pwl(0 0 1520u 0 1520.1u 1 1660u 1 1660.1u 0)
.model benchswitch sw vt=0.5 vh=0 ron=1 roff=1e15

* range: 500 kOhm from 450 us, 5 MOhm with code 24 from 820 us, then the
* overload: back to 500 kOhm at 1500 us and to 5 MOhm at 1560 us while 1 uA flows
vrange   range_drv 0 pwl(0 {hi} 450u {hi} 450.1u 0 820u 0 820.1u {hi}
+                       1500u {hi} 1500.1u 0 1560u 0 1560.1u {hi})

* code 63 from 650 us on the 500 kOhm range, code 24 from 820 us
vcomp0   comp0_drv 0 pwl(0 0 650u 0 650.1u {hi} 820u {hi} 820.1u 0)
vcomp1   comp1_drv 0 pwl(0 0 650u 0 650.1u {hi} 820u {hi} 820.1u 0)
vcomp2   comp2_drv 0 pwl(0 0 650u 0 650.1u {hi} 820u {hi} 820.1u 0)
vcomp3   comp3_drv 0 pwl(0 0 650u 0 650.1u {hi})
vcomp4   comp4_drv 0 pwl(0 0 650u 0 650.1u {hi})
vcomp5   comp5_drv 0 pwl(0 0 650u 0 650.1u {hi} 820u {hi} 820.1u 0)

* Lag code 24, 26.4 us nominal. Every code from 20 up settles at the four
* corners in doc/lag_scan.rst, while code 10 rings at slow_cold.
vlag0    lag0_drv  0 0
vlag1    lag1_drv  0 0
vlag2    lag2_drv  0 0
vlag3    lag3_drv  0 {hi}
vlag4    lag4_drv  0 {hi}
vlag5    lag5_drv  0 0

* leak code 16 from 300 us, during the hold, and for the rest of the run
vleak0   leak0_drv 0 0
vleak1   leak1_drv 0 0
vleak2   leak2_drv 0 0
vleak3   leak3_drv 0 0
vleak4   leak4_drv 0 pwl(0 0 300u 0 300.1u {hi})
vleak5   leak5_drv 0 0

* C-fast code 49 from 805 us for the rest of the run, set on the 500 kOhm
* range before the compensation comes on, as a user sets it. Any C-fast bit
* also selects the short lag, so lag code 24 then gives 3.9 us nominal.
vcfast0  cfast0_drv 0 pwl(0 0 805u 0 805.1u {hi})
vcfast1  cfast1_drv 0 0
vcfast2  cfast2_drv 0 0
vcfast3  cfast3_drv 0 0
vcfast4  cfast4_drv 0 pwl(0 0 805u 0 805.1u {hi})
vcfast5  cfast5_drv 0 pwl(0 0 805u 0 805.1u {hi})
vcfast6  cfast6_drv 0 0

* simulator temperature, for Rf's coefficient in the post step
btemp    temperature 0 v = temper
rtemp    temperature 0 1meg

.control
save v(iout) v(pip) v(xdut.o1) v(xdut.vc) i(vpipette) v(vref) v(temperature)
tran 0.1u 3600u 0 0.5u

* operating point, A1's output within 20 mV of its input at the hold
meas tran o1_start   find v(xdut.o1) at=130u
meas tran vc_start   find v(xdut.vc) at=130u
let offset = o1_start - vc_start
if abs(offset) > 0.02
  echo "function: A1 output $&o1_start V at 130 us, $&offset V from vc"
  quit 1
end

* transimpedance, 5 MOhm range
meas tran iout_5p avg v(iout)       from=180u to=200u
meas tran ip_5p   avg i(vpipette)   from=180u to=200u
meas tran iout_5n avg v(iout)       from=230u to=250u
meas tran ip_5n   avg i(vpipette)   from=230u to=250u
let gain_5m = (iout_5p - iout_5n) / (ip_5p - ip_5n)

* transimpedance, 500 kOhm range
meas tran iout_0p avg v(iout)       from=530u to=550u
meas tran ip_0p   avg i(vpipette)   from=530u to=550u
meas tran iout_0n avg v(iout)       from=580u to=600u
meas tran ip_0n   avg i(vpipette)   from=580u to=600u
let gain_500k = (iout_0p - iout_0n) / (ip_0p - ip_0n)

* Rf's temperature coefficient is applied by the post step, which prints
* gain_err_pct; this figure is the simulated one, with Rf at its 25 C value
let err_5m   = 100 * abs(gain_5m / 5e6 - 1)
let err_500k = 100 * abs(gain_500k / 5e5 - 1)
let gain_err_sim_pct = max(err_5m, err_500k)
meas tran temperature_c find v(temperature) at=130u

* pipette against the command
meas tran pip_hold   avg v(pip) from=130u  to=150u
meas tran pip_leak   avg v(pip) from=400u  to=420u
meas tran pip_fsp    avg v(pip) from=730u  to=750u
meas tran pip_fsn    avg v(pip) from=780u  to=800u
meas tran pip_before avg v(pip) from=1460u to=1500u
meas tran pip_after  avg v(pip) from=3550u to=3600u
meas tran bath       avg v(vref) from=130u  to=150u
let clamp_hold   = 1e3 * abs(pip_hold - (bath - 0.05))
let clamp_leak   = 1e3 * abs(pip_leak - (bath - 0.05))
let clamp_fsp    = 1e3 * abs(pip_fsp - bath)
let clamp_fsn    = 1e3 * abs(pip_fsn - bath)
let clamp_before = 1e3 * abs(pip_before - bath)
let clamp_after  = 1e3 * abs(pip_after - bath)
let clamp_err_mv = max(max(max(clamp_hold, clamp_leak), max(clamp_fsp, clamp_fsn)), max(clamp_before, clamp_after))

* leak step at the -50 mV hold, referred to the input through the 5 MOhm
* range as simulated
meas tran iout_noleak avg v(iout) from=270u to=298u
meas tran iout_leak   avg v(iout) from=390u to=420u
let leak_step_pa = 1e12 * (iout_leak - iout_noleak) / gain_5m

* A1 recovered after the overload
meas tran o1_end   find v(xdut.o1) at=3600u
meas tran bath_end find v(vref)    at=3600u
let offset_end = o1_end - bath_end
if abs(offset_end) > 0.05
  echo "function: A1 output $&o1_end V after the overload, not recovered"
end

echo "gain_err_sim_pct = $&gain_err_sim_pct"
echo "rf_sheet_ohm = $&sheet_xhigh"
let gain_5m_mohm = gain_5m / 1e6
let gain_500k_kohm = gain_500k / 1e3
echo "gain_5m_mohm = $&gain_5m_mohm"
echo "gain_500k_kohm = $&gain_500k_kohm"
echo "clamp_err_mv = $&clamp_err_mv"
echo "clamp_hold_mv = $&clamp_hold"
echo "clamp_leak_mv = $&clamp_leak"
echo "leak_step_pa = $&leak_step_pa"
echo "clamp_fullscale_pos_mv = $&clamp_fsp"
echo "clamp_fullscale_neg_mv = $&clamp_fsn"
echo "clamp_before_overload_mv = $&clamp_before"
echo "clamp_after_overload_mv = $&clamp_after"
.endc
.end
