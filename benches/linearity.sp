* =============================================================================
* linearity.sp: DC transfer to +-1.2 V at iout, both ranges
* =============================================================================

.include ../spice/a2.spice
.include ../spice/a3.spice
.include ../spice/a4.spice
.include ../spice/hauclamp.spice
.include channel.inc
.include static_logic.inc
.include cell.inc

.csparam supply_v = {vdd}
.param rtest = 10meg

* Every sweep point falls back to gmin or source stepping, so the sweep keeps
* to 13 points a range.

vdd      vdd    0    {vdd}
vclamp   vclamp 0    {vref}
xcell    pip    vref cell
vsweep   test   vref dc 0
rtest    test   pip  {rtest}

.control
save v(iout) i(vpipette) v(xdut.o1) v(pip) v(vref)
set wr_singlescale
set wr_vecnames

* 5 MOhm range with a 10 MOhm source, then 500 kOhm with 1 MOhm
foreach range 1 0
  if $range = 1
    alterparam rtest = 10meg
    set record = lin_5m
  else
    alterparam rtest = 1meg
    set record = lin_500k
  end
  alterparam range_bit = $range
  reset
  op
  let offset = v(xdut.o1) - v(vref)
  if abs(offset) > 0.02
    echo "linearity: A1 output not at vref on range $range, offset $&offset V"
    quit 1
  end

  * source span that gives +-1.2 V at iout with this corner's Rf
  let iout_zero = v(iout)
  set iout_zero_text = "$&iout_zero"
  alter vsweep dc = 0.5
  op
  let span = 1.2 * 0.5 / abs(v(iout) - $iout_zero_text)
  let step = span / 6
  let stop = span + step / 2
  set sweep_span = "$&span"
  set sweep_stop = "$&stop"
  set sweep_step = "$&step"
  dc vsweep -$sweep_span $sweep_stop $sweep_step

  * Every point is checked, because a point that falls back to gmin or
  * source stepping can land on Rf's false solution (pip kilovolts away).
  * Such a sweep is run again from the other end, where the points are
  * reached from other neighbours.
  let clamp_error = vecmax(abs(v(pip) - v(vref)))
  let points = length(v(iout))
  if clamp_error > 0.01
    echo "linearity: pip $&clamp_error V from vref at one point on range $range, sweeping from the other end"
    dc vsweep $sweep_span -$sweep_stop -$sweep_step
    let clamp_error = vecmax(abs(v(pip) - v(vref)))
    let points = length(v(iout))
  end
  if clamp_error > 0.01 or points <> 13
    echo "linearity: $&points points, pip up to $&clamp_error V from vref on range $range"
    quit 1
  end
  wrdata {$record}.dat i(vpipette) v(iout)
end
.endc
.end
