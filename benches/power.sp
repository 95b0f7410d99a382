* =============================================================================
* power.sp: supply current after a supply ramp
* =============================================================================

.include ../spice/a2.spice
.include ../spice/a3.spice
.include ../spice/a4.spice
.include ../spice/a6.spice
.include ../spice/hauclamp.spice
.include channel.inc
.include static_logic.inc

.csparam supply_v = {vdd}

* supply ramp, command at bath potential, electrode and seal at pip
vdd      vdd    0  pwl(0 0 20u {vdd})
vclamp   vclamp 0  {vref}
celectrode pip  vref 5p
rseal    pip    vref 100meg

.control
tran 0.2u 400u 0 1u

meas tran idd_avg avg i(vdd) from=300u to=400u
meas tran o1_end  find v(xdut.o1) at=400u
meas tran bath    find v(vref)    at=400u
let offset = o1_end - bath

if abs(offset) > 0.02
  echo "power: A1 output $&o1_end V, not at vref after the ramp"
else
  let p_mw = -idd_avg * supply_v * 1e3
  let idd_ua = -idd_avg * 1e6
  echo "p_mw = $&p_mw"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
