* =============================================================================
* bandwidth.sp: current-output bandwidth on both ranges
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
.csparam sheet_xhigh = {sw_sky130_fd_pr__res_xhigh_po_rs}

vdd      vdd    0    {vdd}
vclamp   vclamp 0    {vref}
xcell    pip    vref cell
itest    0      pip  dc 0 ac 1

* simulator temperature, for Rf's coefficient in the post step
btemp    temperature 0 v = temper
rtemp    temperature 0 1meg

.control
save v(iout) v(xdut.o1) v(temperature)
set wr_singlescale
set wr_vecnames

* 5 MOhm range
alterparam range_bit = 1
reset
op
let offset = v(xdut.o1) - v(vref)
if abs(offset) > 0.02
  echo "bandwidth: A1 output not at vref on the 5 MOhm range, offset $&offset V"
  quit 1
end
let temperature_c = v(temperature)
echo "temperature_c = $&temperature_c"
echo "rf_sheet_ohm = $&sheet_xhigh"
ac dec 40 100 10meg
wrdata bw_5m.dat v(iout)

* 500 kOhm range
alterparam range_bit = 0
reset
op
let offset = v(xdut.o1) - v(vref)
if abs(offset) > 0.02
  echo "bandwidth: A1 output not at vref on the 500 kOhm range, offset $&offset V"
  quit 1
end
ac dec 40 100 10meg
wrdata bw_500k.dat v(iout)
.endc
.end
