* driver_loop: A6 driver loop gain into the injection array at code 127
* =============================================================================
* driver_loop.sp: A6 driver loop gain, array load at code 127
* =============================================================================

.csparam vref = {vref}

vdd      vdd       0        {vdd}
vref     vref      0        {vref}

* the bias cell's 5 uA for A6, so that the driver is the only drawn cell
idrv     ib        0        5u

* A3's output at rest, about 100 Ohm
vvc      vc_src    0        {vref}
xrvc     vc_src    vc       0        sky130_fd_pr__res_high_po w=5.73 l=0.5

* -----------------------------------------------------------------------------
* Driver with A6's gain of 12/5 about vref
* -----------------------------------------------------------------------------

xdrv     vdd 0 ib vc sum vn  driver

* leg, 5 units to vref
xrl1     vref      rl1      0        sky130_fd_pr__res_high_po w=1 l=152.7
xrl2     rl1       rl2      0        sky130_fd_pr__res_high_po w=1 l=152.7
xrl3     rl2       rl3      0        sky130_fd_pr__res_high_po w=1 l=152.7
xrl4     rl3       rl4      0        sky130_fd_pr__res_high_po w=1 l=152.7
xrl5     rl4       sum      0        sky130_fd_pr__res_high_po w=1 l=152.7

* feedback, 7 units to fb, and Cf
xrf1     sum       rf1      0        sky130_fd_pr__res_high_po w=1 l=152.7
xrf2     rf1       rf2      0        sky130_fd_pr__res_high_po w=1 l=152.7
xrf3     rf2       rf3      0        sky130_fd_pr__res_high_po w=1 l=152.7
xrf4     rf3       rf4      0        sky130_fd_pr__res_high_po w=1 l=152.7
xrf5     rf4       rf5      0        sky130_fd_pr__res_high_po w=1 l=152.7
xrf6     rf5       rf6      0        sky130_fd_pr__res_high_po w=1 l=152.7
xrf7     rf6       fb       0        sky130_fd_pr__res_high_po w=1 l=152.7
xcf      sum       fb       sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mf=1 m=1

* probe, + on the feedback side
vprobe   fb        vn       dc 0 ac 1
iprobe   0         vn       dc 0 ac 0

* -----------------------------------------------------------------------------
* Array at code 127
* -----------------------------------------------------------------------------

* 127 units on vn and the dummy on vc, with pip held at vref. The switches'
* resistance is left out, because it would only add a zero to the load.
vpip     pip       0        {vref}
xunits   pip       vn       sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 mf=127 m=127
xdummy   pip       vc       sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 mf=1 m=1

.control
save v(vn) v(fb) v(sum) i(vprobe)
op
let offset_mv = (v(vn) - vref) * 1e3
if abs(offset_mv) gt 20
  echo "driver_loop: vn is $&offset_mv mV from vref"
  quit 1
end
echo "vn_offset_mv = $&offset_mv"

* The driver's loop gain is near 72 dB and within 13 degrees of real at 1 kHz
set loop_start = 1k
set loop_output = vn
set loop_record = loop
source $ROOT/benches/loop_probe.inc
.endc

.end
