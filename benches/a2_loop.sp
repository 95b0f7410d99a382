* a2_loop: A2 loop gain with its channel loads
* =============================================================================
* a2_loop.sp: A2 loop gain with its channel loads
* =============================================================================

.include ../spice/a2.spice

* -----------------------------------------------------------------------------
* Supply, reference and bias
* -----------------------------------------------------------------------------

vdd    vdd      0       {vdd}
vamp   vdd      vdd_a2  0
vref   vref_src 0       {vref}
rref   vref_src vref    10
ibias  vdd      ibias   10u
xbias  vdd 0 ibias vdd ib2 vdd vdd vdd vdd bias

* -----------------------------------------------------------------------------
* A2 between A1, A3 and A4
* -----------------------------------------------------------------------------

* A1, A3 and A5 outputs at rest
ro1    vref  o1    100
rvc    vref  vc    100
rleak  vref  leak  100

xa2  vdd_a2 0 ib2 o1 vc leak vref out fb a2

* A4 ladder input and pin
* The ladder returns to A4's summing node, driven here from its own source.
* Returned through the 10 Ohm vref source, its current would reach inp by a
* second path that turns the recorded T negative below about 10 Hz.
vsum   sum_src  0    {vref}
rsum   sum_src  sum  10
xload  out      sum  0  sky130_fd_pr__res_high_po w=1 l=614.5
cload  out      0    10p

* probe between the output and the feedback return
vprobe  fb  out  dc 0 ac 1
iprobe  0   out  dc 0 ac 0

.control
op
let out_err_mv = (v(out) - v(vref)) * 1e3
let idd_opamp  = i(vamp) * 1e6

if abs(out_err_mv) lt 10
  echo "idd_opamp_ua = $&idd_opamp"
  echo "out_err_mv = $&out_err_mv"

  * The sweep starts below the dominant pole (a few hertz), so T is still
  * real at its first point.
  set loop_start = 0.1
  set loop_output = out
  set loop_record = loop_a2
  source $ROOT/benches/loop_probe.inc
else
  echo "a2_loop: operating point fails, out is $&out_err_mv mV from vref"
end
.endc

.end
