* =============================================================================
* linearity.sp: DC transfer to +-1.2 V at iout, both ranges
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

* The 13 points of each range are levels of one transient staircase, each
* held for 30 us and averaged over its last 10 us. In the compatibility mode
* that the sign-off uses, every point of a DC sweep starts again from gmin
* stepping (4 to 5 s a point), and the mismatch rows run this bench 90 times.
* The cell's membrane follows the pipette with 154 us, so the pipette carries
* the electrode and the seal alone here. Either load is linear, and the
* endpoint fit leaves it out.

vdd      vdd    0    {vdd}
vclamp   vclamp 0    {vref}
celectrode pip  vref 5p
rseal    pip    vref 100meg
vsweep   test   vref dc 0
rtest    test   pip  10meg

.control
save v(iout) i(vpipette) v(xdut.o1) v(pip) v(vref)
set wr_singlescale
set wr_vecnames
let hold = 30e-6
let window = 10e-6
let levels = 13

* 5 MOhm range with a 10 MOhm source, then 500 kOhm with 1 MOhm
foreach range 1 0
  if $range = 1
    alter rtest = 10meg
    set record = lin_5m
  else
    alter rtest = 1meg
    set record = lin_500k
  end
  alter vrange dc = $range * 3.3
  alter vsweep dc = 0

  * the levels go to a plot of their own, written as the record
  setplot new
  set levels_plot = $curplot
  let ip = vector(levels)
  let iout = vector(levels)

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

  * staircase from -span to +span with 1 us edges, starting settled
  let level = -span
  set staircase = "0 $&level"
  let k = 1
  while k < levels
    let edge_start = k * hold
    let edge_end = edge_start + 1e-6
    let before = level
    let level = -span + 2 * span * k / (levels - 1)
    set staircase = "$staircase $&edge_start $&before $&edge_end $&level"
    let k = k + 1
  end
  alter vsweep dc = -$&span
  alter @vsweep[pwl] = [ $staircase ]
  let stop = levels * hold
  tran 0.1u $&stop 0 0.5u

  * Every level is checked, because Rf can settle at a false solution with
  * pip kilovolts away, and each level must have settled.
  let clamp_error = vecmax(abs(v(pip) - v(vref)))
  if clamp_error > 0.01
    echo "linearity: pip $&clamp_error V from vref on range $range"
    quit 1
  end
  let drift = 0
  let k = 0
  while k < levels
    let window_end = (k + 1) * hold
    let first = (time ge window_end - window) * (time lt window_end - window / 2)
    let second = (time ge window_end - window / 2) * (time le window_end)
    let both = first + second
    let {$levels_plot}.ip[k] = mean(i(vpipette) * both) / mean(both)
    let {$levels_plot}.iout[k] = mean(v(iout) * both) / mean(both)
    let moved = mean(v(iout) * second) / mean(second) - mean(v(iout) * first) / mean(first)
    if abs(moved) > abs(drift)
      let drift = moved
    end
    let k = k + 1
  end
  let drift_uv = drift * 1e6
  echo "settling_{$record}_uv = $&drift_uv"
  if abs(drift_uv) > 20
    echo "linearity: iout still moves by $&drift_uv uV within a level on range $range"
    quit 1
  end
  setplot $levels_plot
  wrdata {$record}.dat ip iout
end
.endc
.end
