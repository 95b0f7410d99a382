* a2_network: common-mode gain of A2's resistor network
* =============================================================================
* a2_network.sp: common-mode gain of A2's network, ideal amplifier
* =============================================================================

vref    vref      0        {vref}

* -----------------------------------------------------------------------------
* Three copies of the network, each closed by an ideal amplifier
* -----------------------------------------------------------------------------

* o1 and vc moved together
vcm     cm        vref     dc 0 ac 1
xcm     0 cm cm vref vref inp_cm inn_cm out_cm  a2_network
ecm     out_cm    vref     inp_cm   inn_cm   1e8

* o1 alone, the differential gain
vdm     dm        vref     dc 0 ac 1
xdm     0 dm vref vref vref inp_dm inn_dm out_dm  a2_network
edm     out_dm    vref     inp_dm   inn_dm   1e8

* leak alone, the leak weight w
vlk     lk        vref     dc 0 ac 1
xlk     0 vref vref lk vref inp_lk inn_lk out_lk  a2_network
elk     out_lk    vref     inp_lk   inn_lk   1e8

.control
op
let out_err_mv = (v(out_cm) - v(vref)) * 1e3
if abs(out_err_mv) lt 10
  echo "out_err_mv = $&out_err_mv"

  * up to the 500 kOhm range's bandwidth with a margin
  ac dec 20 10 400k
  let cm_ratio = 100 * mag(v(out_cm)) / mag(v(out_dm))
  let cm_pct = vecmax(cm_ratio)
  let gain_o1 = mag(v(out_dm))[0]
  let leak_weight = mag(v(out_lk))[0]
  echo "cm_pct = $&cm_pct"
  echo "gain_o1 = $&gain_o1"
  echo "leak_weight = $&leak_weight"
else
  echo "a2_network: operating point fails, out is $&out_err_mv mV from vref"
end
.endc

.end
