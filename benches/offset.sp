* =============================================================================
* offset.sp: pipette offset with the compensation and leak codes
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

vdd      vdd    0    {vdd}
vclamp   vclamp 0    {vref}
xcell    pip    vref cell

.control
save v(pip) v(xdut.o1) v(vref)

* compensation off, as nulled in the bath
op
let offset = v(xdut.o1) - v(vref)
if abs(offset) > 0.05
  echo "offset: A1 output not at vref, offset $&offset V"
  quit 1
end
let vos_mv = (v(pip) - v(vref)) * 1e3
echo "vos_mv = $&vos_mv"

* Compensation at code 24, switched on in a transient from the state above,
* then the leak at code 16 and C-fast at code 49 (the specification's
* electrode at tt, which also selects the short lag) from 500 us. An operating
* point at code 24 can land on the latched state of the positive loop, which
* the channel never reaches from power-up.
alter @vcomp3[pwl] = [ 0 0 50u 0 50.1u 3.3 ]
alter @vcomp4[pwl] = [ 0 0 50u 0 50.1u 3.3 ]
alter @vleak4[pwl] = [ 0 0 500u 0 500.1u 3.3 ]
alter @vcfast0[pwl] = [ 0 0 500u 0 500.1u 3.3 ]
alter @vcfast4[pwl] = [ 0 0 500u 0 500.1u 3.3 ]
alter @vcfast5[pwl] = [ 0 0 500u 0 500.1u 3.3 ]
tran 0.5u 900u 0 1u
meas tran pip_comp   avg v(pip)  from=450u to=500u
meas tran bath_comp  avg v(vref) from=450u to=500u
meas tran pip_modes  avg v(pip)  from=850u to=900u
meas tran bath_modes avg v(vref) from=850u to=900u
let vos_comp_mv = (pip_comp - bath_comp) * 1e3
let vos_modes_mv = (pip_modes - bath_modes) * 1e3
echo "vos_comp_mv = $&vos_comp_mv"
echo "vos_modes_mv = $&vos_modes_mv"
.endc
.end
