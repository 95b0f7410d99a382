* =============================================================================
* fullscale.sp: DC transfer against command and supply, both ranges
* =============================================================================

.include ../spice/a2.spice
.include ../spice/a3.spice
.include ../spice/a4.spice
.include ../spice/a6.spice
.include ../spice/hauclamp.spice
.include channel.inc
.include static_logic.inc
.include cell.inc

.csparam supply_v = {vdd}
.csparam bath_v = {vref}
.param rtest = 10meg

vdd      vdd    0    {vdd}
vclamp   vclamp 0    {vref}
xcell    pip    vref cell
vsweep   test   vref dc 0
rtest    test   pip  {rtest}

.control
save v(iout) i(vpipette) v(pip) v(xdut.o1) v(xdut.vc) v(vref) v(vclamp) v(vdd)
set wr_singlescale
set wr_vecnames

* The sweep runs in steps of 50 mV at iout until a straight transfer would
* pass either rail by 0.1 V, so that every swing limit lies inside it.
* Figures pass from one analysis to the next as variables, because each
* analysis starts a plot of its own.
let count_high = ceil((supply_v - bath_v + 0.1) / 0.05)
let count_low = ceil((bath_v + 0.1) / 0.05)
let points_expected = count_high + count_low + 1
set count_high = "$&count_high"
set count_low = "$&count_low"
set points_expected = "$&points_expected"

* 5 MOhm range with a 10 MOhm source, then 500 kOhm with 1 MOhm
foreach range 1 0
  if $range = 1
    alterparam rtest = 10meg
    set record = fs_5m
  else
    alterparam rtest = 1meg
    set record = fs_500k
  end
  alterparam range_bit = $range
  reset

  foreach command -150 -100 -50 0 50 100 150
    let vclamp_v = bath_v - ($command) / 1000
    alter vclamp dc = $&vclamp_v

    * zero-current point and gain from two operating points
    alter vsweep dc = 0
    op
    let pip_error = v(pip) - v(vref) - ($command) / 1000
    if abs(pip_error) > 0.01
      echo "fullscale: pip $&pip_error V from the command at $command mV on range $range"
      quit 1
    end
    let current_a = i(vpipette)
    let iout_a = v(iout)
    set current_a = "$&current_a"
    set iout_a = "$&iout_a"
    alter vsweep dc = 0.5
    op
    let current_slope = (i(vpipette) - ($current_a)) / 0.5
    let gain = (v(iout) - ($iout_a)) / (i(vpipette) - ($current_a))
    if gain < 1e5
      echo "fullscale: transimpedance $&gain Ohm on range $range at $command mV"
      quit 1
    end

    let zero = -($current_a) / current_slope
    let step = abs(0.05 / (gain * current_slope))
    let start = zero - $count_high * step
    let stop = zero + ($count_low + 0.5) * step
    let start_back = zero + $count_low * step
    let stop_back = zero - ($count_high + 0.5) * step
    set sweep_start = "$&start"
    set sweep_stop = "$&stop"
    set sweep_step = "$&step"
    set back_start = "$&start_back"
    set back_stop = "$&stop_back"
    dc vsweep $sweep_start $sweep_stop $sweep_step

    * Rf's false solution puts pip kilovolts away, while an overloaded
    * channel keeps it within the rails. A sweep with such a point is run
    * again from the other end.
    let pip_low = vecmin(v(pip))
    let pip_high = vecmax(v(pip))
    let points = length(v(iout))
    if pip_low < -0.5 or pip_high > supply_v + 0.5
      echo "fullscale: pip from $&pip_low to $&pip_high V on range $range at $command mV, sweeping from the other end"
      dc vsweep $back_start $back_stop -$sweep_step
      let pip_low = vecmin(v(pip))
      let pip_high = vecmax(v(pip))
      let points = length(v(iout))
    end
    if pip_low < -0.5 or pip_high > supply_v + 0.5 or points <> $points_expected
      echo "fullscale: $&points points, pip from $&pip_low to $&pip_high V on range $range at $command mV"
      quit 1
    end
    wrdata {$record}_{$command}mv.dat i(vpipette) v(iout) v(pip) v(xdut.o1) v(xdut.vc) v(vref) v(vclamp) v(vdd)
  end
end
.endc
.end
