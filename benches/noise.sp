* =============================================================================
* noise.sp: input current noise, 5 MOhm range, compensation off
* =============================================================================

.include ../spice/a2.spice
.include ../spice/a3.spice
.include ../spice/a4.spice
.include ../spice/a6.spice
.include ../spice/hauclamp.spice
.include channel.inc
.include static_logic.inc

.csparam supply_v = {vdd}
.csparam sheet_xhigh = {sw_sky130_fd_pr__res_xhigh_po_rs}

vdd      vdd    0    {vdd}
vclamp   vclamp 0    {vref}

* electrode alone, and the test current that also refers the noise to the input
celectrode pip vref 5p
itest    0      pip  dc 0 ac 1

* Rf body noise. The kit's res_xhigh_po body is silent in .noise, so its
* thermal current is added here from a 1 Ohm resistor through a CCCS of gain
* sqrt(1 / Rf). The generator sits from the bath to pip rather than across Rf,
* which is the same at pip because A1 drives the other end.
rnoise   noise_node 0 1
vnoise   noise_node 0 0
fnoise   vref   pip  vnoise 0

* simulator temperature, for the tc scaling
btemp    temperature 0 v = temper
rtemp    temperature 0 1meg

.control

* Lag code 0 passes the most of vc's noise to the pipette, so it is the
* worst code for this row.
alterparam lag_code = 0
reset

* operating point
op
let offset = v(xdut.o1) - v(vref)
if abs(offset) > 0.02
  echo "noise: A1 output not at vref, offset $&offset V"
  quit 1
end
let o1_zero = v(xdut.o1) - v(pip)
let celsius = v(temperature)
set o1_zero_text = "$&o1_zero"
set celsius_text = "$&celsius"

* Rf from 20 nA through the 5 MOhm range
alter itest dc = 20n
op
let rf_sim = abs((v(xdut.o1) - v(pip)) - $o1_zero_text) / 20n
alter itest dc = 0

* the kit's tc1 and tc2 for the body at this temperature
let dt = $celsius_text - 25
let tc1 = -1.47e-3 - 5e-7 * sheet_xhigh
let rf_true = rf_sim * (1 + tc1 * dt + 2.7e-6 * dt * dt)
let gain_generator = sqrt(1 / rf_true)
let rf_factor = rf_true / rf_sim
set rf_factor_text = "$&rf_factor"
let rf_mohm = rf_true / 1e6
let rf_sim_mohm = rf_sim / 1e6
echo "rf_mohm = $&rf_mohm"
echo "rf_simulated_mohm = $&rf_sim_mohm"

set gain_text = "$&gain_generator"
set wr_singlescale
set wr_vecnames

* Leak and C-fast at code 0 give the row. Leak code 63 adds vc's noise
* through A5 and Rw at the largest gain, and C-fast code 49, which
* neutralizes the specification's electrode at tt, swaps vc's noise through
* the electrode for A6's through Cinj. Each gets a figure of its own.
foreach run 0 1 2
  let leak = 0
  let cfast = 0
  if $run = 1
    let leak = 63
  end
  if $run = 2
    let cfast = 49
  end
  alterparam leak_code = $&leak
  alterparam cfast_code = $&cfast
  reset
  op
  let offset = v(xdut.o1) - v(vref)
  if abs(offset) > 0.02
    echo "noise: A1 output not at vref in run $run, offset $&offset V"
    quit 1
  end

  * input noise with and without the Rf generator
  alter fnoise gain = $gain_text
  noise v(iout) itest dec 40 10 10k
  set with_rf = "$&inoise_total"
  if $run = 0
    setplot previous
    wrdata noise_density.dat inoise_spectrum
  end
  alter fnoise gain = 0
  noise v(iout) itest dec 40 10 10k
  set without_rf = "$&inoise_total"

  * A2's share: the same noise taken at A2's input, o1 - vc
  noise v(xdut.o1, xdut.vc) itest dec 40 10 10k
  set before_a2 = "$&inoise_total"

  let total = $with_rf
  let rest = $without_rf
  let before = $before_a2
  if before > rest
    echo "noise: more noise at A2's input than at iout, $&before A against $&rest A"
    quit 1
  end

  * What enters after A1 reaches the input through Rf's simulated value, so
  * its share is referred again with Rf at this temperature. At leak code 63
  * that share holds the leak path too.
  let rf_factor = $rf_factor_text
  let a2_sim = sqrt(rest * rest - before * before)
  let a2 = a2_sim / rf_factor
  let in_rms_pa = sqrt(total * total - a2_sim * a2_sim + a2 * a2) * 1e12
  if $run = 0
    let in_rms_sim_pa = total * 1e12
    let in_rf_pa = sqrt(total * total - rest * rest) * 1e12
    let in_a2_pa = a2 * 1e12
    let in_rest_pa = sqrt(rest * rest - a2_sim * a2_sim + a2 * a2) * 1e12
    echo "in_rms_pa = $&in_rms_pa"
    echo "in_rms_a2_at_simulated_rf_pa = $&in_rms_sim_pa"
    echo "in_rf_pa = $&in_rf_pa"
    echo "in_a2_pa = $&in_a2_pa"
    echo "in_amplifiers_pa = $&in_rest_pa"
  end
  if $run = 1
    let in_after_a1_pa = a2 * 1e12
    echo "in_rms_leak_pa = $&in_rms_pa"
    echo "in_after_a1_leak_pa = $&in_after_a1_pa"
  end
  if $run = 2
    echo "in_rms_cfast_pa = $&in_rms_pa"
  end
end
.endc
.end
