* opamp_follower: op-amp loop gain as a follower into A2's inputs
* =============================================================================
* opamp_follower.sp: op-amp follower at vref, loaded by A2's input network
* =============================================================================

.csparam vref = {vref}

vdd      vdd       0         {vdd}
vamp     vdd       vdd_op    0
vin      inp       0         {vref}

* the bias cell's 5 uA unit, sunk from the op-amp's reference diode
ibias    ib        0         5u

* rz joined to comp, as A2 and A3 use it
xop      vdd_op 0 ib inp fb out cc cc  opamp

* -----------------------------------------------------------------------------
* Load: A2's difference network with both its inputs on the output
* -----------------------------------------------------------------------------

* The four 100 kOhm units with their 150 kOhm taps, Rw and its match, as in
* A2's network. Both inputs (o1 and vc) hang on the output, about 77 kOhm, more
* than either input presents alone. A2's output and the leak input rest at
* vref on a source of their own, so that no second path reaches inp.
vrest    rest      0         {vref}
xr1      out       a2_inp    0         sky130_fd_pr__res_high_po w=1 l=306.7
xr2      a2_inp    rest      0         sky130_fd_pr__res_high_po w=1 l=306.7
xr3      out       a2_inn    0         sky130_fd_pr__res_high_po w=1 l=306.7
xr4      a2_inn    rest      0         sky130_fd_pr__res_high_po w=1 l=306.7
xta1     a2_inp    ta1       0         sky130_fd_pr__res_high_po w=1 l=152.7
xta2     ta1       ta2       0         sky130_fd_pr__res_high_po w=1 l=152.7
xta3     ta2       0         0         sky130_fd_pr__res_high_po w=1 l=152.7
xtb1     a2_inn    tb1       0         sky130_fd_pr__res_high_po w=1 l=152.7
xtb2     tb1       tb2       0         sky130_fd_pr__res_high_po w=1 l=152.7
xtb3     tb2       0         0         sky130_fd_pr__res_high_po w=1 l=152.7
xrw      a2_inp    rest      0         sky130_fd_pr__res_high_po w=1 l=1533.5
xrm      a2_inn    rest      0         sky130_fd_pr__res_high_po w=1 l=1533.5

* wire to A2, as in the A3 and A5 loop benches
cload    out       0         2p

* -----------------------------------------------------------------------------
* Probe between the output and the inverting input
* -----------------------------------------------------------------------------

vprobe   fb        out       dc 0 ac 1
iprobe   0         out       dc 0 ac 0

.control
save v(out) v(fb) i(vprobe) i(vamp)
op
let out_err_mv = (v(out) - vref) * 1e3
let idd_opamp  = i(vamp) * 1e6

if abs(out_err_mv) lt 10
  echo "out_err_mv = $&out_err_mv"
  echo "idd_opamp_ua = $&idd_opamp"

  * below the dominant pole, so that T is still real at the first point
  set loop_start = 0.1
  set loop_output = out
  set loop_record = loop_follower
  source $ROOT/benches/loop_probe.inc
  let gain_db = 20 * log10(abs(t[0]))
  echo "loop_gain_db = $&gain_db"
else
  echo "opamp_follower: operating point fails, out is $&out_err_mv mV from vref"
end
.endc

.end
