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
save v(iout) i(vpipette) v(xdut.o1)
set wr_singlescale
set wr_vecnames

* 5 MOhm range, 10 MOhm source
alterparam range_bit = 1
alterparam rtest = 10meg
reset
op
let offset = v(xdut.o1) - v(vref)
if abs(offset) > 0.02
  echo "linearity: A1 output not at vref on the 5 MOhm range, offset $&offset V"
  quit 1
end

* source span that gives +-1.2 V at iout with this corner's Rf
let iout_zero = v(iout)
set iout_zero_text = "$&iout_zero"
alter vsweep dc = 0.5
op
let span = 1.2 * 0.5 / abs(v(iout) - $iout_zero_text)
let step = span / 6
dc vsweep -$&span $&span $&step
wrdata lin_5m.dat i(vpipette) v(iout)

* 500 kOhm range, 1 MOhm source
alterparam range_bit = 0
alterparam rtest = 1meg
reset
op
let offset = v(xdut.o1) - v(vref)
if abs(offset) > 0.02
  echo "linearity: A1 output not at vref on the 500 kOhm range, offset $&offset V"
  quit 1
end
let iout_zero = v(iout)
set iout_zero_text = "$&iout_zero"
alter vsweep dc = 0.5
op
let span = 1.2 * 0.5 / abs(v(iout) - $iout_zero_text)
let step = span / 6
dc vsweep -$&span $&span $&step
wrdata lin_500k.dat i(vpipette) v(iout)
.endc
.end
