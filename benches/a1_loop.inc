* =============================================================================
* a1_loop.inc: A1 with its loads, loop probe and loop-gain runs
* =============================================================================

.csparam vdd={vdd}
.csparam vref={vref}

* -----------------------------------------------------------------------------
* A1 with its neighbours
* -----------------------------------------------------------------------------

vamp    vdd       vdd_a1   0

* A3 output at rest, about 100 Ohm
xrvc    vref      vc       0        sky130_fd_pr__res_high_po w=5.73 l=0.5

vrange  range_src 0        3.3
rrange  range_src range    1k

xa1     vdd_a1 0 ib1 vc pip o1 fb range  a1

* electrode and whole cell
xcell   pip vref  cell

* C-fast array, 10.0 pF on vc at code 0; A1's loop carries it at every code
xcinj   pip       vc       sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 mf=128 m=128

* A2 input, its common-mode tap and Rw from A5's output at rest included
* A2 returns this current through its own output, so the load goes to a
* separate source at vref. Through the 10 Ohm vref source it would reach vc
* with a gain near A1's open-loop gain times 5e-5, which is above one and turns
* the recorded T negative at low frequency.
va2     a2_ref    0        {vref}
xa2_in  o1        a2_mid   0        sky130_fd_pr__res_high_po w=1 l=306.7
xa2_ref a2_mid    a2_ref   0        sky130_fd_pr__res_high_po w=1 l=306.7
xa2_t1  a2_mid    a2_t1    0        sky130_fd_pr__res_high_po w=1 l=152.7
xa2_t2  a2_t1     a2_t2    0        sky130_fd_pr__res_high_po w=1 l=152.7
xa2_t3  a2_t2     0        0        sky130_fd_pr__res_high_po w=1 l=152.7
xa2_rw  a2_mid    a2_ref   0        sky130_fd_pr__res_high_po w=1 l=1533.5

* Middlebrook probe between the amplifier output and the feedback return
vprobe  fb        o1       dc 0 ac 1
iprobe  0         o1       dc 0 ac 0

* res_xhigh_po can settle hundreds of volts away
.nodeset v(o1)=1.4 v(pip)=1.4 v(fb)=1.4

.control
save v(o1) v(fb) v(pip) i(vprobe) i(vamp)

* -----------------------------------------------------------------------------
* Operating point on both ranges
* -----------------------------------------------------------------------------

op
let err_5m = (v(o1) - vref) * 1e3
let idd_a1 = i(vamp) * 1e6
set err_5m = "$&err_5m"
set idd_a1 = "$&idd_a1"

alter vrange dc = 0
op
let err_500k = (v(o1) - vref) * 1e3
set err_500k = "$&err_500k"

if abs($err_5m) lt 20 and abs($err_500k) lt 20
  echo "o1_err_5m_mv = $err_5m"
  echo "o1_err_500k_mv = $err_500k"
  echo "idd_a1_ua = $idd_a1"
  set loop_start = 1
  set loop_output = o1

  * ---------------------------------------------------------------------------
  * Loop gain, 5 MOhm range
  * ---------------------------------------------------------------------------

  alter vrange dc = 3.3
  set loop_record = loop_5m
  source $ROOT/benches/loop_probe.inc
  let gain_db = 20 * log10(abs(t[0]))
  echo "a1_loop_gain_db_5m = $&gain_db"

  * ---------------------------------------------------------------------------
  * Loop gain, 500 kOhm range
  * ---------------------------------------------------------------------------

  alter vrange dc = 0
  set loop_record = loop_500k
  source $ROOT/benches/loop_probe.inc
  let gain_db = 20 * log10(abs(t[0]))
  echo "a1_loop_gain_db_500k = $&gain_db"
else
  echo "a1_loop: operating point fails, o1 is $err_5m mV (5 MOhm) and $err_500k mV (500 kOhm) from vref"
end
.endc
