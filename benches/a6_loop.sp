* A6 loop gain at every C-fast code
* =============================================================================
* a6_loop.sp: A6 driver loop gain and closed loop, every C-fast code
* =============================================================================

.include cell.inc
.include ../spice/a6.spice

.csparam vref = {vref}

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd      vdd       0        {vdd}
vrefsrc  vrefs     0        {vref}
rvref    vrefs     vref     10
ibias    vdd       ibias    10u
xbias    vdd 0 ibias ib1 vdd vdd vdd vdd ib6  bias

* -----------------------------------------------------------------------------
* A1 with its neighbours
* -----------------------------------------------------------------------------

* A3's output at rest, about 100 Ohm, which also feeds the closed-loop run
vvc      vc_src    0        dc {vref} ac 0
xrvc     vc_src    vc       0        sky130_fd_pr__res_high_po w=5.73 l=0.5

* 5 MOhm range (the 500 kOhm range gives the same margin)
vrange   range_src 0        3.3
rrange   range_src range    1k

xa1      vdd 0 ib1 vc pip o1 o1 range  a1
xcell    pip vref  cell

* A2 input, its common-mode tap and Rw, returned to a source of their own
va2      a2_ref    0        {vref}
xa2_in   o1        a2_mid   0        sky130_fd_pr__res_high_po w=1 l=306.7
xa2_ref  a2_mid    a2_ref   0        sky130_fd_pr__res_high_po w=1 l=306.7
xa2_t1   a2_mid    a2_t1    0        sky130_fd_pr__res_high_po w=1 l=152.7
xa2_t2   a2_t1     a2_t2    0        sky130_fd_pr__res_high_po w=1 l=152.7
xa2_t3   a2_t2     0        0        sky130_fd_pr__res_high_po w=1 l=152.7
xa2_rw   a2_mid    a2_ref   0        sky130_fd_pr__res_high_po w=1 l=1533.5

* channel wiring
cw_vc    vc        0        50f
cw_vn    vn        0        30f

* -----------------------------------------------------------------------------
* A6, probe and code bits
* -----------------------------------------------------------------------------

vamp     vdd       vdd_a6   0
xa6      vdd_a6 0 ib6 vc vref pip vn fb b0 b1 b2 b3 b4 b5 b6  a6

* probe, + on the feedback side
vprobe   fb        vn       dc 0 ac 1
iprobe   0         vn       dc 0 ac 0

* code bits through 1 kOhm, set by the loop below
vb0      bs0       0        0
vb1      bs1       0        0
vb2      bs2       0        0
vb3      bs3       0        0
vb4      bs4       0        0
vb5      bs5       0        0
vb6      bs6       0        0
rb0      bs0       b0       1k
rb1      bs1       b1       1k
rb2      bs2       b2       1k
rb3      bs3       b3       1k
rb4      bs4       b4       1k
rb5      bs5       b5       1k
rb6      bs6       b6       1k

* res_xhigh_po can settle hundreds of volts away
.nodeset v(o1)=1.4 v(pip)=1.4 v(vn)=1.4 v(fb)=1.4

.control
set wr_singlescale
set wr_vecnames
save v(vn) v(vc) v(o1) v(fb) i(vprobe) i(vamp)

* The driver's loop gain is near 72 dB and within 13 degrees of real at 1 kHz
set loop_start = 1k
set loop_output = vn

let worst_mv = 0
let idd_max = 0
let code = 0
while code < 128
  let bit = 0
  while bit < 7
    let level = 3.3 * (floor(code / 2 ^ bit) - 2 * floor(code / 2 ^ (bit + 1)))
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let offset_mv = (v(vn) - vref) * 1e3
  let o1_mv = (v(o1) - vref) * 1e3

  * A1's Rf can pull gmin stepping to a false point with pip kilovolts away.
  * Source stepping then gets the true one, and the analyses of this code use
  * it too, because each of them starts its operating point the same way.
  if abs(offset_mv) gt 20 or abs(o1_mv) gt 20
    echo "a6_loop: false operating point at code $&code, source stepping"
    option gminsteps=0
    op
    let offset_mv = (v(vn) - vref) * 1e3
    let o1_mv = (v(o1) - vref) * 1e3
  end
  if abs(offset_mv) gt 20 or abs(o1_mv) gt 20
    echo "a6_loop: vn is $&offset_mv mV and o1 $&o1_mv mV from vref at code $&code"
    quit 1
  end
  if abs(offset_mv) gt abs(worst_mv)
    let worst_mv = offset_mv
  end
  let idd = i(vamp) * 1e6
  if idd gt idd_max
    let idd_max = idd
  end
  set loop_record = loop_code$&code
  source $ROOT/benches/loop_probe.inc

  * closed loop of vn against vc at the ends and the middle of the range
  if code eq 0 or code eq 64 or code eq 127
    alter vprobe acmag = 0
    alter iprobe acmag = 0
    alter vvc acmag = 1
    ac dec 20 1k 1g
    let gain = abs(v(vn) / v(vc))
    let gain_lf = gain[0]
    let response = gain / gain_lf
    meas ac f3db when response = 0.7071 fall = 1
    let f3db_mhz = f3db / 1e6
    let peak_db = 20 * log10(vecmax(response))
    echo "vn_f3db_mhz_code$&code = $&f3db_mhz"
    echo "vn_peak_db_code$&code = $&peak_db"
    echo "vn_gain_code$&code = $&gain_lf"
    alter vvc acmag = 0
  end
  option gminsteps=1
  destroy all
  let code = code + 1
end

* every code must have left its record
let records = `ls loop_code*.dat | wc -l`
if records ne 128
  echo "a6_loop: $&records of 128 loop records written"
  quit 1
end
echo "vn_offset_mv = $&worst_mv"
echo "idd_a6_ua = $&idd_max"
.endc

.end
