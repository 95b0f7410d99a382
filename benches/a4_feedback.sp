* a4_feedback: corner frequency of A4's feedback network
* =============================================================================
* a4_feedback.sp: corner frequency of A4's feedback, drawn and nominal
* =============================================================================

vref      vref      0         {vref}

* -----------------------------------------------------------------------------
* Networks, fb driven and sum held at vref as the op-amp holds it
* -----------------------------------------------------------------------------

* drawn
vfb       fb        vref      dc 0 ac 1
vsum      sum       vref      0
xnet      0 fb sum  a4_feedback

* nominal, the schematic's devices without wiring
vfb_nom   fb_nom    vref      dc 0 ac 1
vsum_nom  sum_nom   vref      0
xrfb_nom  fb_nom    sum_nom   0         sky130_fd_pr__res_high_po w=0.69 l=423.97
xcfb_nom  sum_nom   fb_nom    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1

.control
ac dec 200 100k 20meg

* The admittance from fb into sum is 1 / Rfb + s Cfb, so its phase
* passes 45 degrees at the corner.
let phase     = cph(i(vsum))
let phase_nom = cph(i(vsum_nom))
meas ac fc      when phase=0.785398
meas ac fc_nom  when phase_nom=0.785398

let fc_mhz       = fc / 1e6
let fc_nom_mhz   = fc_nom / 1e6
let fc_shift_pct = 100 * abs(fc / fc_nom - 1)
echo "fc_mhz = $&fc_mhz"
echo "fc_nom_mhz = $&fc_nom_mhz"
echo "fc_shift_pct = $&fc_shift_pct"
.endc

.end
