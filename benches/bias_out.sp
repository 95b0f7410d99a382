* bias_out: bias cell output currents into op-amp reference diodes
* =============================================================================
* bias_out.sp: each bias output into a diode load like the op-amp's XMB1
* =============================================================================

vdd      vdd       0         {vdd}
iref     vdd       ibias     10u

xbias    vdd 0 ibias out1 out2 out3 out4 out5 out6  bias

* -----------------------------------------------------------------------------
* Loads: the op-amp's reference diode (XMB1, 32/2) on each output
* -----------------------------------------------------------------------------

* A zero-volt source in each branch reads the output current.
vout1    ib1       out1      0
vout2    ib2       out2      0
vout3    ib3       out3      0
vout4    ib4       out4      0
vout5    ib5       out5      0
vout6    ib6       out6      0
xload1   ib1 ib1 vdd vdd  sky130_fd_pr__pfet_g5v0d10v5 l=2 w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091
xload2   ib2 ib2 vdd vdd  sky130_fd_pr__pfet_g5v0d10v5 l=2 w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091
xload3   ib3 ib3 vdd vdd  sky130_fd_pr__pfet_g5v0d10v5 l=2 w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091
xload4   ib4 ib4 vdd vdd  sky130_fd_pr__pfet_g5v0d10v5 l=2 w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091
xload5   ib5 ib5 vdd vdd  sky130_fd_pr__pfet_g5v0d10v5 l=2 w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091
xload6   ib6 ib6 vdd vdd  sky130_fd_pr__pfet_g5v0d10v5 l=2 w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091

.control
save v(ibias) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5) i(vout6)
op

* Each output is nominally half of the 10 uA into ibias. The figure is the
* largest error of the six, in percent of that.
let nominal = 5
let worst = 0
foreach k 1 2 3 4 5 6
  let current = i(vout{$k}) * 1e6
  let error = 100 * abs(current - nominal) / nominal
  echo "ib{$k}_ua = $&current"
  if error gt worst
    let worst = error
  end
end
let vgs = v(ibias)
echo "vgs_ibias_v = $&vgs"
echo "err_max_pct = $&worst"
.endc

.end
